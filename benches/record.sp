*-------------------------------------------------------------------------------------------
* record.sp                 Whole circuit, 128 samples of one tone
*-------------------------------------------------------------------------------------------

*---- supply, reset, clock, tone 31/128 GHz at 400 mVpp ------------------------------------
vdd    VDD   0     {vdd}
iref   VDD   IREF  50u
vrst   RSTN  0     pwl(0 0 5n 0 5.05n {vdd})  $ 5 ns, CK running
vck    ck0   0     pulse(0 {vdd} 0.5n 40p 40p 460p 1n)
rck    ck0   CK    50
vinp   inp0  0     dc 1.0 sin(1.0 0.1 242.1875meg)
vinn   inn0  0     dc 1.0 sin(1.0 -0.1 242.1875meg)
rsp    inp0  INP   25
rsn    inn0  INN   25

*---- circuit, trim code 16 ----------------------------------------------------------------
xdut   VDD 0 INP INN CK RSTN IREF
+ 0 0 0 0 VDD 0 0 0 0 VDD 0 0 0 0 VDD 0 0 0 0 VDD
+ OUT0P OUT0N OUT1P OUT1N OUT2P OUT2N OUT3P OUT3N PH0 PH1 PH2 PH3 ibacs_top
XCph0  PH0  0    cap_cmim  w=4.5u  l=4.5u  $ 31 fF: a sub-ADC's strobe input
XCph1  PH1  0    cap_cmim  w=4.5u  l=4.5u
XCph2  PH2  0    cap_cmim  w=4.5u  l=4.5u
XCph3  PH3  0    cap_cmim  w=4.5u  l=4.5u

*---- stop probes --------------------------------------------------------------------------
* Each copies one device's terminal voltages (ideal followers), so its current follows that
* device's and loads nothing: the cascode's current and the load's conductance (at a fixed 50 mV
* drop) give each rank's two stops, the instants where they fall to 10 % of their track level.
e1g    P1G   0     xdut.r1gc  0  1
e1s    P1S   0     xdut.xr1.d2  0  1
e1d    P1D   0     xdut.v1p     0  1
e1l    P1L   0     xdut.r1gl  0  1
e2g    P2G   0     xdut.g0      0  1
e2s    P2S   0     xdut.xr2.d2  0  1
e2d    P2D   0     out0p        0  1
e2l    P2L   0     xdut.gl0     0  1
vpr    VPR   0     {vdd-0.05}
XMp1c  P1D  P1G  P1S  0    sg13_lv_nmos  w=4u  l=0.13u  ng=2  ad=0.76p  as=1.36p  pd=5.52u  ps=10.72u  mm_ok=0  $ Rank-1 sample cascode
XMp1l  VPR  P1L  VDD  VDD  sg13_lv_pmos  w=3u  l=0.13u  ng=1  ad=1.02p  as=1.02p  pd=6.68u  ps=6.68u   mm_ok=0  $ Rank-1 load
XMp2c  P2D  P2G  P2S  0    sg13_lv_nmos  w=8u  l=0.13u  ng=4  ad=1.52p  as=2.12p  pd=9.52u  ps=14.12u  mm_ok=0  $ Rank-2 branch 0 cascode
XMp2l  VPR  P2L  VDD  VDD  sg13_lv_pmos  w=7u  l=0.2u   ng=1  ad=2.38p  as=2.38p  pd=14.7u  ps=14.7u   mm_ok=0  $ Rank-2 branch 0 load

*---- top level, phase logic in d_cosim ----------------------------------------------------
.include $ROOT/cells/ibacs_top.sp
.include $ROOT/cells/ibacs_phase_cosim.sp
* reltol 1e-3 with a 4 ps step limit: the integration through each rank's two stops moved with
* the default 20 ps limit (gains 1.9 % high and 0.3 % apart at tt, doc/failures.md F30).
.option reltol=1e-3

.control
save v(ck) v(ph0) v(ph1) v(ph2) v(ph3) v(out0p) v(out0n) v(out1p) v(out1n) v(out2p) v(out2n) v(out3p) v(out3n) v(xdut.g0) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.gl0) v(xdut.gl1) v(xdut.gl2) v(xdut.gl3) v(xdut.r1gc) v(xdut.r1gl) v(xdut.v1p) v(xdut.v1n) v(inp) v(inn) i(vdd) @n.xmp1c.nsg13_lv_nmos[ids] @n.xmp1l.nsg13_lv_pmos[ids] @n.xmp2c.nsg13_lv_nmos[ids] @n.xmp2l.nsg13_lv_pmos[ids]
tran 20p 165n 0 4p
meas tran idd avg i(vdd) from=32n to=160n

*---- stops: each rank's first close past 100 ns, from its own closing gate ----------------
* Track levels 300 ps before the gate's mid-swing, crossings searched from there on.
let i1c = @n.xmp1c.nsg13_lv_nmos[ids]
let g1l = abs(@n.xmp1l.nsg13_lv_pmos[ids])
let i2c = @n.xmp2c.nsg13_lv_nmos[ids]
let g2l = abs(@n.xmp2l.nsg13_lv_pmos[ids])
* Rank-1, sample cascode gate GC
meas tran r1_gc_hi max v(xdut.r1gc) from=95n to=105n
meas tran r1_gc_lo min v(xdut.r1gc) from=95n to=105n
let level = 0.5*(r1_gc_hi + r1_gc_lo)
meas tran r1_close when v(xdut.r1gc)=$&level fall=1 td=100n
let from = r1_close - 300p
meas tran r1_casc_on find i1c at=$&from
meas tran r1_load_on find g1l at=$&from
let level = 0.1*r1_casc_on
meas tran r1_casc_stop when i1c=$&level fall=1 td=$&from
let level = 0.1*r1_load_on
meas tran r1_load_stop when g1l=$&level fall=1 td=$&from
* Rank-2, branch 0 cascode gate G0
meas tran r2_g_hi max v(xdut.g0) from=95n to=105n
meas tran r2_g_lo min v(xdut.g0) from=95n to=105n
let level = 0.5*(r2_g_hi + r2_g_lo)
meas tran r2_close when v(xdut.g0)=$&level fall=1 td=100n
let from = r2_close - 300p
meas tran r2_casc_on find i2c at=$&from
meas tran r2_load_on find g2l at=$&from
let level = 0.1*r2_casc_on
meas tran r2_casc_stop when i2c=$&level fall=1 td=$&from
let level = 0.1*r2_load_on
meas tran r2_load_stop when g2l=$&level fall=1 td=$&from
* stops after the close, and load stop less current stop
let r1_casc_stop_ps = (r1_casc_stop - r1_close) * 1e12
let r1_load_stop_ps = (r1_load_stop - r1_close) * 1e12
let r1_stop_gap_ps = r1_load_stop_ps - r1_casc_stop_ps
let r2_casc_stop_ps = (r2_casc_stop - r2_close) * 1e12
let r2_load_stop_ps = (r2_load_stop - r2_close) * 1e12
let r2_stop_gap_ps = r2_load_stop_ps - r2_casc_stop_ps
print r1_casc_stop_ps r1_load_stop_ps r1_stop_gap_ps r2_casc_stop_ps r2_load_stop_ps r2_stop_gap_ps

*---- waveforms for the post ---------------------------------------------------------------
* ibacs.record reads branch k 1.5 ns after each PHk fall from 30 ns on, and fails with no
* figures when a window gap or the close-to-track margin at the gates is not positive. It
* reads Rank-1 50 ps before each fall of GC (tracked) and midway through its hold (held).
set wr_singlescale
set wr_vecnames
let ck = v(ck)
let ph0 = v(ph0)
let ph1 = v(ph1)
let ph2 = v(ph2)
let ph3 = v(ph3)
let out0p = v(out0p)
let out0n = v(out0n)
let out1p = v(out1p)
let out1n = v(out1n)
let out2p = v(out2p)
let out2n = v(out2n)
let out3p = v(out3p)
let out3n = v(out3n)
let g0 = v(xdut.g0)
let g1 = v(xdut.g1)
let g2 = v(xdut.g2)
let g3 = v(xdut.g3)
let gl0 = v(xdut.gl0)
let gl1 = v(xdut.gl1)
let gl2 = v(xdut.gl2)
let gl3 = v(xdut.gl3)
let r1c = v(xdut.r1gc)
let r1l = v(xdut.r1gl)
let v1 = v(xdut.v1p) - v(xdut.v1n)
let vin = v(inp) - v(inn)
wrdata wave.txt ck ph0 ph1 ph2 ph3 out0p out0n out1p out1n out2p out2n out3p out3n g0 g1 g2 g3 gl0 gl1 gl2 gl3 r1c r1l v1 vin
.endc
.end
