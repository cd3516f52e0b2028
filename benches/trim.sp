*-------------------------------------------------------------------------------------------
* trim.sp                   Rank-2 held gains against the trim codes
*-------------------------------------------------------------------------------------------
* Rank-2 with its driver, bias and phase logic; Rank-1's held output as a DC step through
* 1 kohm and 55 fF. Reset, clock, step and reads follow the mismatch deck, so the gains read
* as the trim procedure reads them.

*---- trim codes and levels ----------------------------------------------------------------
.param code0=16 code1=16 code2=16 code3=16
.param vcm=1.07 vd=0.0766
.param t00={vdd*(code0-2*floor(code0/2))} t01={vdd*(floor(code0/2)-2*floor(code0/4))}
+ t02={vdd*(floor(code0/4)-2*floor(code0/8))} t03={vdd*(floor(code0/8)-2*floor(code0/16))} t04={vdd*floor(code0/16)}
.param t10={vdd*(code1-2*floor(code1/2))} t11={vdd*(floor(code1/2)-2*floor(code1/4))}
+ t12={vdd*(floor(code1/4)-2*floor(code1/8))} t13={vdd*(floor(code1/8)-2*floor(code1/16))} t14={vdd*floor(code1/16)}
.param t20={vdd*(code2-2*floor(code2/2))} t21={vdd*(floor(code2/2)-2*floor(code2/4))}
+ t22={vdd*(floor(code2/4)-2*floor(code2/8))} t23={vdd*(floor(code2/8)-2*floor(code2/16))} t24={vdd*floor(code2/16)}
.param t30={vdd*(code3-2*floor(code3/2))} t31={vdd*(floor(code3/2)-2*floor(code3/4))}
+ t32={vdd*(floor(code3/4)-2*floor(code3/8))} t33={vdd*(floor(code3/8)-2*floor(code3/16))} t34={vdd*floor(code3/16)}

*---- supplies and stimulus ----------------------------------------------------------------
vdd    VDD    0      {vdd}
iref   VDD    IREF   50u
vrst   RSTN   0      pwl(0 0 5n 0 5.05n {vdd})
vck    ck0    0      pulse(0 {vdd} 0.5n 40p 40p 460p 1n)
rck    ck0    CK     50
vip    vip0   0      pwl(0 {vcm+vd/2} 35n {vcm+vd/2} 35.05n {vcm-vd/2})
vin    vin0   0      pwl(0 {vcm-vd/2} 35n {vcm-vd/2} 35.05n {vcm+vd/2})
rip    vip0   VIP    1k
rin    vin0   VIN    1k
XCip   VIP    0      cap_cmim  w=6u  l=6u  $ 55 fF: Rank-1's output node
XCin   VIN    0      cap_cmim  w=6u  l=6u

*---- Rank-2 with its driver, bias and logic -----------------------------------------------
xbias  VDD 0 IREF RSTN NB1 NB2 VBL1 VBL2 VBC1 VBC2 ibacs_bias
xph    VDD 0 CK RSTN EN0 EN1 EN2 EN3 ibacs_phase
xdrv   VDD 0 CK RSTN EN0 EN1 EN2 EN3 G0 G1 G2 G3 GL0 GL1 GL2 GL3 GD VBL2 VBC2 PH0 PH1 PH2 PH3
+      TR0 TR1 TR2 TR3 ibacs_r2_drv
xr2    VDD 0 VIP VIN OUT0P OUT0N OUT1P OUT1N OUT2P OUT2N OUT3P OUT3N G0 G1 G2 G3 GL0 GL1 GL2 GL3
+      GD NB2 T00 T01 T02 T03 T04 T10 T11 T12 T13 T14 T20 T21 T22 T23 T24 T30 T31 T32 T33 T34
+      TR0 TR1 TR2 TR3 ibacs_r2
xl0    OUT0P  OUT0N  0    ibacs_cload
xl1    OUT1P  OUT1N  0    ibacs_cload
xl2    OUT2P  OUT2N  0    ibacs_cload
xl3    OUT3P  OUT3N  0    ibacs_cload
XCph0  PH0    0      cap_cmim  w=4.5u  l=4.5u  $ sub-ADC strobe, 31 fF
XCph1  PH1    0      cap_cmim  w=4.5u  l=4.5u
XCph2  PH2    0      cap_cmim  w=4.5u  l=4.5u
XCph3  PH3    0      cap_cmim  w=4.5u  l=4.5u

*---- trim pins ----------------------------------------------------------------------------
vt00   T00    0      {t00}
vt01   T01    0      {t01}
vt02   T02    0      {t02}
vt03   T03    0      {t03}
vt04   T04    0      {t04}
vt10   T10    0      {t10}
vt11   T11    0      {t11}
vt12   T12    0      {t12}
vt13   T13    0      {t13}
vt14   T14    0      {t14}
vt20   T20    0      {t20}
vt21   T21    0      {t21}
vt22   T22    0      {t22}
vt23   T23    0      {t23}
vt24   T24    0      {t24}
vt30   T30    0      {t30}
vt31   T31    0      {t31}
vt32   T32    0      {t32}
vt33   T33    0      {t33}
vt34   T34    0      {t34}

.include $ROOT/cells/ibacs_phase_cosim.sp

* The whole-circuit decks' accuracy: reltol 1e-3 with a 4 ps step limit.
.option reltol=1e-3

.control
save v(vdd) v(ph0) v(ph1) v(ph2) v(ph3) v(out0p) v(out0n) v(out1p) v(out1n) v(out2p) v(out2n)
+ v(out3p) v(out3n) v(vip0) v(vin0) v(nb2) v(xr2.tail) v(xr2.taila)
tran 20p 47n 0 4p
let ph_mid = 0.5*v(vdd)[0]

*---- held levels and gains ----------------------------------------------------------------
meas tran xp_hi find v(vip0) at=30n
meas tran xn_hi find v(vin0) at=30n
meas tran xp_lo find v(vip0) at=46n
meas tran xn_lo find v(vin0) at=46n
let step = (xp_hi - xn_hi) - (xp_lo - xn_lo)
foreach k 0 1 2 3
  meas tran thi$k when v(ph$k)=$&ph_mid fall=1 td=30n
  meas tran tlo$k when v(ph$k)=$&ph_mid fall=1 td=41n
  let read = thi$k + 1.5n
  meas tran o{$k}p_hi find v(out{$k}p) at=$&read
  meas tran o{$k}n_hi find v(out{$k}n) at=$&read
  let read = tlo$k + 1.5n
  meas tran o{$k}p_lo find v(out{$k}p) at=$&read
  meas tran o{$k}n_lo find v(out{$k}n) at=$&read
  let gain$k = ((o{$k}p_hi - o{$k}n_hi) - (o{$k}p_lo - o{$k}n_lo)) / step
end
print gain0 gain1 gain2 gain3

*---- bias and headroom -------------------------------------------------------------------
meas tran nb2_mean avg v(nb2) from=36n to=44n
meas tran nb2_min min v(nb2) from=36n to=44n
meas tran tail_min min v(xr2.tail) from=36n to=44n
meas tran taila_min min v(xr2.taila) from=36n to=44n
print nb2_mean nb2_min tail_min taila_min
.endc
.end
