*-------------------------------------------------------------------------------------------
* mismatch.sp               Branch gains from held DC levels
*-------------------------------------------------------------------------------------------
* Rows gain_mismatch (30 seeds); drift.py reuses it with its own trim codes.
* Held levels: +100 mV read at the first PHk fall past 30 ns, -100 mV past 41 ns (input step at
* 35 ns), each 1.5 ns after the fall. The servos' slow tail moved the branch gains about 0.15 %
* a ns 19 to 28 ns after the reset's release (tt), so the reads wait until 25 ns after it.
*---- trim code 16 unless the drift bench sets others --------------------------------------
.param t00={vdd*0} t01={vdd*0} t02={vdd*0} t03={vdd*0} t04={vdd*1} t10={vdd*0} t11={vdd*0} t12={vdd*0} t13={vdd*0} t14={vdd*1} t20={vdd*0} t21={vdd*0} t22={vdd*0} t23={vdd*0} t24={vdd*1} t30={vdd*0} t31={vdd*0} t32={vdd*0} t33={vdd*0} t34={vdd*1}

*---- circuit -------------------------------------------------------------------------------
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
* reltol 1e-3 with a 4 ps step limit: the integration through each rank's two stops moved with
* the default 20 ps limit (gains 1.9 % high and 0.3 % apart at tt, doc/failures.md F30).
.option reltol=1e-3
.control
tran 20p 47n 0 4p
let ph_mid = 0.5*v(vdd)[0]

*---- held levels and gains ----------------------------------------------------------------
foreach k 0 1 2 3
  meas tran thi$k when v(ph$k)=$&ph_mid fall=1 td=30n
  meas tran tlo$k when v(ph$k)=$&ph_mid fall=1 td=41n
  let read = thi$k + 1.5n
  meas tran o{$k}p_hi find v(out{$k}p) at=$&read
  meas tran o{$k}n_hi find v(out{$k}n) at=$&read
  let read = tlo$k + 1.5n
  meas tran o{$k}p_lo find v(out{$k}p) at=$&read
  meas tran o{$k}n_lo find v(out{$k}n) at=$&read
  let gain$k = ((o{$k}p_hi - o{$k}n_hi) - (o{$k}p_lo - o{$k}n_lo)) / 0.2
end
let gain_mean = (gain0 + gain1 + gain2 + gain3) / 4
let branch_gain_dev_pct = 100 * (gain0 - gain_mean) / gain_mean * sqrt(4/3)
print gain0 gain1 gain2 gain3 gain_mean branch_gain_dev_pct

*---- cascode-off to load-off skew (R4) ----------------------------------------------------
foreach k 0 1 2 3
  meas tran gmax$k max v(xdut.g$k) from=28n to=47n
  meas tran gmin$k min v(xdut.g$k) from=28n to=47n
  meas tran lmax$k max v(xdut.gl$k) from=28n to=47n
  meas tran lmin$k min v(xdut.gl$k) from=28n to=47n
  let mid = (gmax$k + gmin$k) / 2
  meas tran tgoff$k when v(xdut.g$k)=$&mid fall=1 td=41n
  let mid = (lmax$k + lmin$k) / 2
  meas tran tloff$k when v(xdut.gl$k)=$&mid rise=1 td=41n
  let skew{$k}_ps = (tloff$k - tgoff$k) * 1e12
end
print skew0_ps skew1_ps skew2_ps skew3_ps

*---- headroom (R5) ------------------------------------------------------------------------
meas tran r1_tail_vds_min min v(xdut.xr1.taila) from=28n to=47n
let r1p = v(xdut.xr1.d1) - v(xdut.xr1.taila)
meas tran r1_pair_vds_min min r1p from=28n to=47n
meas tran r2_tail_vds_min min v(xdut.xr2.taila) from=28n to=47n
let r2p = v(xdut.xr2.d1) - v(xdut.xr2.taila)
meas tran r2_pair_vds_min min r2p from=28n to=47n
.endc
.end
