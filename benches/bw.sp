*-------------------------------------------------------------------------------------------
* bw.sp                     Rank-1 tracking bandwidth from 25 ohm
*-------------------------------------------------------------------------------------------

*---- supply and reset ---------------------------------------------------------------------
vdd   VDD   0     {vdd}
iref  VDD   IREF  50u
vrst  RSTN  0     pwl(0 0 3n 0 3.05n {vdd})  $ 3 ns, CK running

*---- clock, 1 GHz through 50 ohm ----------------------------------------------------------
vck   ck0   0     pulse(0 {vdd} 0.5n 40p 40p 460p 1n)
rck   ck0   CK    50

*---- five tones, 40 mVpp differential each, 25 ohm a side ---------------------------------
* Coherent with 32 samples at 1 GS/s and off the k*fs/2 grid, so the aliases fall in bins 3,
* 7, 13, 5 and 9: a tone on the grid aliases to DC or Nyquist and reads a phase-dependent
* amplitude.
vp0   tp0   0     dc 1.0 sin(1.0 20m 93.75meg)
vp1   tp1   tp0   dc 0 sin(0 20m 1.21875g)
vp2   tp2   tp1   dc 0 sin(0 20m 1.40625g)
vp3   tp3   tp2   dc 0 sin(0 20m 2.15625g)
vp4   tp4   tp3   dc 0 sin(0 20m 3.28125g)
vn0   tn0   0     dc 1.0 sin(1.0 -20m 93.75meg)
vn1   tn1   tn0   dc 0 sin(0 -20m 1.21875g)
vn2   tn2   tn1   dc 0 sin(0 -20m 1.40625g)
vn3   tn3   tn2   dc 0 sin(0 -20m 2.15625g)
vn4   tn4   tn3   dc 0 sin(0 -20m 3.28125g)
rsp   tp4   INP   25
rsn   tn4   INN   25

*---- Rank-1 with its bias, loaded by Rank-2's input ---------------------------------------
* Rank-2 held statically: branch cascodes off (at VBC2), loads on (at VBL2), gap cascode on,
* so the input pair sees its working bias.
xbias VDD 0 IREF RSTN NB1 NB2 VBL1 VBL2 VBC1 VBC2 ibacs_bias
xr1   VDD 0 INP INN CK RSTN V1P V1N VBL1 VBC1 NB1 GC GL CKB CKP ibacs_r1
xr2   VDD 0 V1P V1N O0P O0N O1P O1N O2P O2N O3P O3N VBC2 VBC2 VBC2 VBC2 VBL2 VBL2 VBL2 VBL2 VDD NB2
+ 0 0 0 0 VDD 0 0 0 0 VDD 0 0 0 0 VDD 0 0 0 0 VDD 0 0 0 0 ibacs_r2

*---- held output for the post -------------------------------------------------------------
* ibacs.bw reads V1P - V1N 0.5 ns after each CK fall and fits each tone's amplitude to a
* one-pole |H(f)|.
.control
* reset 3 ns, servos 27 ns, then 32 samples
tran 20p 65n
set wr_singlescale
set wr_vecnames
let ck = v(ck)
let vop = v(v1p)
let von = v(v1n)
let gc = v(gc)
wrdata wave.txt ck vop von gc
.endc
.end
