* mismatch: branch gains from DC levels at trim code 16 (row gain_mismatch; review R4, R5, R9)
*
* The whole circuit (logic in d_cosim) with a DC differential input of +100 mV until 35 ns and
* -100 mV after, through 25 ohm a side; reset for 5 ns with CK running, 25 ns for the servos.
* Branch k is read 1.5 ns after its first PHk fall past 30 ns (+100 mV held) and past 41 ns
* (-100 mV held); gain_k = difference / 0.2 V. branch_gain_dev_pct = branch 0's gain less the
* four-branch mean, in % of the mean, times sqrt(4/3), one value a mismatch sample. Each branch's
* skew between its cascode-off and load-off edges at the gates (R4) and the smallest Vds of each
* rank's tail and pair over the run (R5) are printed too. The trim code of each branch is a
* parameter (t<k><b>, in volts on the static pins); the drift bench reuses this deck with others.
.param t00={vdd*0} t01={vdd*0} t02={vdd*0} t03={vdd*0} t04={vdd*1} t10={vdd*0} t11={vdd*0} t12={vdd*0} t13={vdd*0} t14={vdd*1} t20={vdd*0} t21={vdd*0} t22={vdd*0} t23={vdd*0} t24={vdd*1} t30={vdd*0} t31={vdd*0} t32={vdd*0} t33={vdd*0} t34={vdd*1}
vdd VDD 0 {vdd}
iref VDD IREF 50u
vrst RSTN 0 pwl(0 0 5n 0 5.05n {vdd})
vck ck0 0 pulse(0 {vdd} 0.5n 40p 40p 460p 1n)
rck ck0 CK 50
vinp inp0 0 pwl(0 1.05 35n 1.05 35.05n 0.95)
vinn inn0 0 pwl(0 0.95 35n 0.95 35.05n 1.05)
rsp inp0 INP 25
rsn inn0 INN 25
xdut VDD 0 INP INN CK RSTN IREF
+ T00 T01 T02 T03 T04 T10 T11 T12 T13 T14 T20 T21 T22 T23 T24 T30 T31 T32 T33 T34
+ OUT0P OUT0N OUT1P OUT1N OUT2P OUT2N OUT3P OUT3N PH0 PH1 PH2 PH3 ibacs_top
* Trim pins from sources: a brace expression in a node's place names a new floating node.
vt00  T00  0  {t00}
vt01  T01  0  {t01}
vt02  T02  0  {t02}
vt03  T03  0  {t03}
vt04  T04  0  {t04}
vt10  T10  0  {t10}
vt11  T11  0  {t11}
vt12  T12  0  {t12}
vt13  T13  0  {t13}
vt14  T14  0  {t14}
vt20  T20  0  {t20}
vt21  T21  0  {t21}
vt22  T22  0  {t22}
vt23  T23  0  {t23}
vt24  T24  0  {t24}
vt30  T30  0  {t30}
vt31  T31  0  {t31}
vt32  T32  0  {t32}
vt33  T33  0  {t33}
vt34  T34  0  {t34}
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
tran 20p 47n
let ph_mid = 0.5*v(vdd)[0]
meas tran thi0 when v(ph0)=$&ph_mid fall=1 td=30n
meas tran tlo0 when v(ph0)=$&ph_mid fall=1 td=41n
let rhi0 = thi0 + 1.5n
let rlo0 = tlo0 + 1.5n
meas tran o0p_hi find v(out0p) at=$&rhi0
meas tran o0p_lo find v(out0p) at=$&rlo0
meas tran o0n_hi find v(out0n) at=$&rhi0
meas tran o0n_lo find v(out0n) at=$&rlo0
let gain0 = ((o0p_hi - o0n_hi) - (o0p_lo - o0n_lo)) / 0.2
meas tran thi1 when v(ph1)=$&ph_mid fall=1 td=30n
meas tran tlo1 when v(ph1)=$&ph_mid fall=1 td=41n
let rhi1 = thi1 + 1.5n
let rlo1 = tlo1 + 1.5n
meas tran o1p_hi find v(out1p) at=$&rhi1
meas tran o1p_lo find v(out1p) at=$&rlo1
meas tran o1n_hi find v(out1n) at=$&rhi1
meas tran o1n_lo find v(out1n) at=$&rlo1
let gain1 = ((o1p_hi - o1n_hi) - (o1p_lo - o1n_lo)) / 0.2
meas tran thi2 when v(ph2)=$&ph_mid fall=1 td=30n
meas tran tlo2 when v(ph2)=$&ph_mid fall=1 td=41n
let rhi2 = thi2 + 1.5n
let rlo2 = tlo2 + 1.5n
meas tran o2p_hi find v(out2p) at=$&rhi2
meas tran o2p_lo find v(out2p) at=$&rlo2
meas tran o2n_hi find v(out2n) at=$&rhi2
meas tran o2n_lo find v(out2n) at=$&rlo2
let gain2 = ((o2p_hi - o2n_hi) - (o2p_lo - o2n_lo)) / 0.2
meas tran thi3 when v(ph3)=$&ph_mid fall=1 td=30n
meas tran tlo3 when v(ph3)=$&ph_mid fall=1 td=41n
let rhi3 = thi3 + 1.5n
let rlo3 = tlo3 + 1.5n
meas tran o3p_hi find v(out3p) at=$&rhi3
meas tran o3p_lo find v(out3p) at=$&rlo3
meas tran o3n_hi find v(out3n) at=$&rhi3
meas tran o3n_lo find v(out3n) at=$&rlo3
let gain3 = ((o3p_hi - o3n_hi) - (o3p_lo - o3n_lo)) / 0.2
meas tran gmax0 max v(xdut.g0) from=28n to=47n
meas tran gmin0 min v(xdut.g0) from=28n to=47n
meas tran lmax0 max v(xdut.gl0) from=28n to=47n
meas tran lmin0 min v(xdut.gl0) from=28n to=47n
let gmid0 = (gmax0 + gmin0) / 2
let lmid0 = (lmax0 + lmin0) / 2
meas tran tgoff0 when v(xdut.g0)=$&gmid0 fall=1 td=41n
meas tran tloff0 when v(xdut.gl0)=$&lmid0 rise=1 td=41n
let skew0_ps = (tloff0 - tgoff0) * 1e12
meas tran gmax1 max v(xdut.g1) from=28n to=47n
meas tran gmin1 min v(xdut.g1) from=28n to=47n
meas tran lmax1 max v(xdut.gl1) from=28n to=47n
meas tran lmin1 min v(xdut.gl1) from=28n to=47n
let gmid1 = (gmax1 + gmin1) / 2
let lmid1 = (lmax1 + lmin1) / 2
meas tran tgoff1 when v(xdut.g1)=$&gmid1 fall=1 td=41n
meas tran tloff1 when v(xdut.gl1)=$&lmid1 rise=1 td=41n
let skew1_ps = (tloff1 - tgoff1) * 1e12
meas tran gmax2 max v(xdut.g2) from=28n to=47n
meas tran gmin2 min v(xdut.g2) from=28n to=47n
meas tran lmax2 max v(xdut.gl2) from=28n to=47n
meas tran lmin2 min v(xdut.gl2) from=28n to=47n
let gmid2 = (gmax2 + gmin2) / 2
let lmid2 = (lmax2 + lmin2) / 2
meas tran tgoff2 when v(xdut.g2)=$&gmid2 fall=1 td=41n
meas tran tloff2 when v(xdut.gl2)=$&lmid2 rise=1 td=41n
let skew2_ps = (tloff2 - tgoff2) * 1e12
meas tran gmax3 max v(xdut.g3) from=28n to=47n
meas tran gmin3 min v(xdut.g3) from=28n to=47n
meas tran lmax3 max v(xdut.gl3) from=28n to=47n
meas tran lmin3 min v(xdut.gl3) from=28n to=47n
let gmid3 = (gmax3 + gmin3) / 2
let lmid3 = (lmax3 + lmin3) / 2
meas tran tgoff3 when v(xdut.g3)=$&gmid3 fall=1 td=41n
meas tran tloff3 when v(xdut.gl3)=$&lmid3 rise=1 td=41n
let skew3_ps = (tloff3 - tgoff3) * 1e12
let gain_mean = (gain0 + gain1 + gain2 + gain3) / 4
let branch_gain_dev_pct = 100 * (gain0 - gain_mean) / gain_mean * sqrt(4/3)
print gain0 gain1 gain2 gain3 gain_mean branch_gain_dev_pct
print skew0_ps skew1_ps skew2_ps skew3_ps
meas tran r1_tail_vds_min min v(xdut.xr1.tail) from=28n to=47n
let r1p = v(xdut.xr1.d1) - v(xdut.xr1.tail)
meas tran r1_pair_vds_min min r1p from=28n to=47n
meas tran r2_tail_vds_min min v(xdut.xr2.tail) from=28n to=47n
let r2p = v(xdut.xr2.d1) - v(xdut.xr2.tail)
meas tran r2_pair_vds_min min r2p from=28n to=47n
.endc
.end
