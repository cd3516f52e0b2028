*-------------------------------------------------------------------------------------------
* r1_hd3.sp                 Rank-1 static third harmonic, tracking
*-------------------------------------------------------------------------------------------

*---- supply and reset ---------------------------------------------------------------------
vdd   VDD   0     {vdd}
iref  VDD   IREF  50u
vrst  RSTN  0     pwl(0 0 3n 0 3.05n {vdd})  $ 3 ns, CK running

*---- clock, 1 GHz, stopped high at 31 ns --------------------------------------------------
* A boosted level has no DC state: the drivers are reset, clocked until the servo and the
* boosted levels settle, and the clock then stays high, so Rank-1 tracks at its real levels.
vck ck0 0 pwl(0 0 0.500n 0 0.540n {vdd} 1.000n {vdd} 1.040n 0 1.500n 0 1.540n {vdd} 2.000n {vdd}
+ 2.040n 0 2.500n 0 2.540n {vdd} 3.000n {vdd} 3.040n 0 3.500n 0 3.540n {vdd} 4.000n {vdd} 4.040n 0
+ 4.500n 0 4.540n {vdd} 5.000n {vdd} 5.040n 0 5.500n 0 5.540n {vdd} 6.000n {vdd} 6.040n 0 6.500n 0
+ 6.540n {vdd} 7.000n {vdd} 7.040n 0 7.500n 0 7.540n {vdd} 8.000n {vdd} 8.040n 0 8.500n 0 8.540n {vdd}
+ 9.000n {vdd} 9.040n 0 9.500n 0 9.540n {vdd} 10.000n {vdd} 10.040n 0 10.500n 0 10.540n {vdd}
+ 11.000n {vdd} 11.040n 0 11.500n 0 11.540n {vdd} 12.000n {vdd} 12.040n 0 12.500n 0 12.540n {vdd}
+ 13.000n {vdd} 13.040n 0 13.500n 0 13.540n {vdd} 14.000n {vdd} 14.040n 0 14.500n 0 14.540n {vdd}
+ 15.000n {vdd} 15.040n 0 15.500n 0 15.540n {vdd} 16.000n {vdd} 16.040n 0 16.500n 0 16.540n {vdd}
+ 17.000n {vdd} 17.040n 0 17.500n 0 17.540n {vdd} 18.000n {vdd} 18.040n 0 18.500n 0 18.540n {vdd}
+ 19.000n {vdd} 19.040n 0 19.500n 0 19.540n {vdd} 20.000n {vdd} 20.040n 0 20.500n 0 20.540n {vdd}
+ 21.000n {vdd} 21.040n 0 21.500n 0 21.540n {vdd} 22.000n {vdd} 22.040n 0 22.500n 0 22.540n {vdd}
+ 23.000n {vdd} 23.040n 0 23.500n 0 23.540n {vdd} 24.000n {vdd} 24.040n 0 24.500n 0 24.540n {vdd}
+ 25.000n {vdd} 25.040n 0 25.500n 0 25.540n {vdd} 26.000n {vdd} 26.040n 0 26.500n 0 26.540n {vdd}
+ 27.000n {vdd} 27.040n 0 27.500n 0 27.540n {vdd} 28.000n {vdd} 28.040n 0 28.500n 0 28.540n {vdd}
+ 29.000n {vdd} 29.040n 0 29.500n 0 29.540n {vdd} 30.000n {vdd} 30.040n 0 30.500n 0 30.540n {vdd}
+ 31.000n {vdd})
rck   ck0   CK    50

*---- sine from 40 ns, 400 mVpp differential, 64 ns period ---------------------------------
* The period is far above Rank-1's output time constant: a static transfer.
vinp  INP   0     dc 1.0 sin(1.0 0.1 15.625meg 40n)
vinn  INN   0     dc 1.0 sin(1.0 -0.1 15.625meg 40n)

*---- Rank-1 with its bias, loaded by Rank-2's input ---------------------------------------
* Rank-2 held statically: branch cascodes off (at VBC2), loads on (at VBL2), gap cascode on.
xbias VDD 0 IREF RSTN NB1 NB2 VBL1 VBL2 VBC1 VBC2 ibacs_bias
xr1   VDD 0 INP INN CK RSTN V1P V1N VBL1 VBC1 NB1 GC GL CKB CKP ibacs_r1
xr2   VDD 0 V1P V1N O0P O0N O1P O1N O2P O2N O3P O3N VBC2 VBC2 VBC2 VBC2 VBL2 VBL2 VBL2 VBL2 VDD NB2
+ 0 0 0 0 VDD 0 0 0 0 VDD 0 0 0 0 VDD 0 0 0 0 VDD 0 0 0 0 ibacs_r2

*---- 64 points 1 ns apart, HD3 against the fundamental ------------------------------------
.control
save v(v1p) v(v1n) v(inp) v(inn) v(vbl1) v(gl) v(gc) v(xr1.taila)
tran 1n 104n 40n 0.1n
linearize v(v1p) v(v1n) v(inp) v(inn) v(vbl1) v(gl) v(gc) v(xr1.taila)
let n = vector(64)
let th = 2*pi*n/64
let yall = v(v1p) - v(v1n)
let xall = v(inp) - v(inn)
let y = yall[0,63]
let x = xall[0,63]
let a1 = 2*mean(y*sin(th))
let b1 = 2*mean(y*cos(th))
let a3 = 2*mean(y*sin(3*th))
let b3 = 2*mean(y*cos(3*th))
let c1 = 2*mean(x*sin(th))
let gain_dc = sqrt(a1*a1 + b1*b1) / c1
let hd3_dbc = 10*log10((a3*a3 + b3*b3)/(a1*a1 + b1*b1))
* operating levels
let cm_v = mean(0.5*(v(v1p) + v(v1n)))
let vbl1_v = mean(v(vbl1))
let gl_v = mean(v(gl))
let gc_v = mean(v(gc))
let tail_v = mean(v(xr1.taila))
print gain_dc hd3_dbc cm_v vbl1_v gl_v gc_v tail_v
.endc
.end
