* record: the whole circuit at one corner (rows function_tt, function, sfdr)
*
* ibacs_top with every analog block as transistors and the phase logic in d_cosim (Verilator),
* four sub-ADC loads, and a 30 fF strobe load on each phase output. A coherent full-scale tone,
* 400 mVpp differential at 31/128 GHz = 242.1875 MHz, drives INP/INN through 25 ohm a side; CK is
* 1 GHz, 50 %, 40 ps edges, through 50 ohm. RSTN is low for the first 5 ns with CK running
* (every boosted driver parked), then released; 25 ns more let the gain servos settle. The post
* reads branch k 1.5 ns after each fall of PHk (the IP's own strobe), de-interleaves 128 samples
* in branch order, and prints the worst error against a fitted sine in 6-bit LSBs, SFDR, SNDR,
* branch gains, and the smallest window gap and close-to-track margin measured at the transistor
* gates. A margin that is not positive fails the run (no figures). Trim code 16 on every branch.
vdd VDD 0 {vdd}
iref VDD IREF 50u
vrst RSTN 0 pwl(0 0 5n 0 5.05n {vdd})
vck ck0 0 pulse(0 {vdd} 0.5n 40p 40p 460p 1n)
rck ck0 CK 50
vinp inp0 0 dc 1.0 sin(1.0 0.1 242.1875meg)
vinn inn0 0 dc 1.0 sin(1.0 -0.1 242.1875meg)
rsp inp0 INP 25
rsn inn0 INN 25
xdut VDD 0 INP INN CK RSTN IREF
+ 0 0 0 0 VDD 0 0 0 0 VDD 0 0 0 0 VDD 0 0 0 0 VDD
+ OUT0P OUT0N OUT1P OUT1N OUT2P OUT2N OUT3P OUT3N PH0 PH1 PH2 PH3 ibacs_top
XCph0 PH0 0 cap_cmim w=4.5u l=4.5u  $ 31 fF: a sub-ADC's strobe input
XCph1 PH1 0 cap_cmim w=4.5u l=4.5u
XCph2 PH2 0 cap_cmim w=4.5u l=4.5u
XCph3 PH3 0 cap_cmim w=4.5u l=4.5u
.include $ROOT/cells/ibacs_top.sp
.include $ROOT/cells/ibacs_phase_cosim.sp
* Whole-circuit runs take reltol 1e-3 to fit CI's time (about 5 s of CPU a simulated ns against
* 15 s at 1e-4). The study at tt (mismatch deck, no mismatch) moved the chain's gain 3.6 %
* alike on every branch and the branch deviation 0.02 %; the rows judge ratios of gains.
.option reltol=1e-3
.control
save v(ck) v(ph0) v(ph1) v(ph2) v(ph3) v(out0p) v(out0n) v(out1p) v(out1n) v(out2p) v(out2n) v(out3p) v(out3n) v(xdut.g0) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.gl0) v(xdut.gl1) v(xdut.gl2) v(xdut.gl3) v(xdut.xr1.gc) v(xdut.xr1.gl) i(vdd)
tran 20p 165n
meas tran idd avg i(vdd) from=32n to=160n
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
let r1c = v(xdut.xr1.gc)
let r1l = v(xdut.xr1.gl)
wrdata wave.txt ck ph0 ph1 ph2 ph3 out0p out0n out1p out1n out2p out2n out3p out3n g0 g1 g2 g3 gl0 gl1 gl2 gl3 r1c r1l
.endc
.end
