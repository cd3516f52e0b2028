*-------------------------------------------------------------------------------------------
* model_r2.sp               Rank-2 branch held gains, offsets and trim step
*-------------------------------------------------------------------------------------------
* Rank-2 with its driver, bias and phase logic, fed through 300 ohm with Rank-1's output as the
* model_r1 deck wrote it (model_v1.txt: time, V1P, V1N), so each window sees Rank-1's track and
* hold at their real instants. Reset, clock, step and reads follow the mismatch deck, so VBL2's
* servo is in the same state.

*---- supplies and stimulus ------------------------------------------------------------------
vdd    VDD    0      {vdd}
iref   VDD    IREF   50u
vrst   RSTN   0      pwl(0 0 5n 0 5.05n {vdd})
vck    ck0    0      pulse(0 {vdd} 0.5n 40p 40p 460p 1n)
rck    ck0    CK     50
av1    %vd([vip0 0 vin0 0]) rank1
.model rank1 filesource (file="model_v1.txt" amploffset=[0 0] amplscale=[1 1] timeoffset=0
+      timescale=1 timerelative=false amplstep=false)
rip    vip0   VIP    300
rin    vin0   VIN    300

*---- trim code 16 unless the model bench sets others ----------------------------------------
.param t00={vdd*0} t01={vdd*0} t02={vdd*0} t03={vdd*0} t04={vdd*1} t10={vdd*0} t11={vdd*0} t12={vdd*0} t13={vdd*0} t14={vdd*1} t20={vdd*0} t21={vdd*0} t22={vdd*0} t23={vdd*0} t24={vdd*1} t30={vdd*0} t31={vdd*0} t32={vdd*0} t33={vdd*0} t34={vdd*1}

*---- Rank-2 with its driver, bias and logic ---------------------------------------------------
xbias  VDD 0 IREF RSTN NB1 NB2 VBL1 VBL2 VBC1 VBC2 ibacs_bias
xph    VDD 0 CK RSTN EN0 EN1 EN2 EN3 ibacs_phase
xdrv   VDD 0 CK RSTN EN0 EN1 EN2 EN3 G0 G1 G2 G3 GL0 GL1 GL2 GL3 GD VBL2 VBC2 PH0 PH1 PH2 PH3
+      TR0 TR1 TR2 TR3 ibacs_r2_drv
xr2    VDD 0 VIP VIN OUT0P OUT0N OUT1P OUT1N OUT2P OUT2N OUT3P OUT3N G0 G1 G2 G3 GL0 GL1 GL2 GL3
+      GD NB2 T00 T01 T02 T03 T04 T10 T11 T12 T13 T14 T20 T21 T22 T23 T24 T30 T31 T32 T33 T34
+      TR0 TR1 TR2 TR3 ibacs_r2
xl0    OUT0P OUT0N 0 ibacs_cload
xl1    OUT1P OUT1N 0 ibacs_cload
xl2    OUT2P OUT2N 0 ibacs_cload
xl3    OUT3P OUT3N 0 ibacs_cload
vt00   T00 0 {t00}
vt01   T01 0 {t01}
vt02   T02 0 {t02}
vt03   T03 0 {t03}
vt04   T04 0 {t04}
vt10   T10 0 {t10}
vt11   T11 0 {t11}
vt12   T12 0 {t12}
vt13   T13 0 {t13}
vt14   T14 0 {t14}
vt20   T20 0 {t20}
vt21   T21 0 {t21}
vt22   T22 0 {t22}
vt23   T23 0 {t23}
vt24   T24 0 {t24}
vt30   T30 0 {t30}
vt31   T31 0 {t31}
vt32   T32 0 {t32}
vt33   T33 0 {t33}
vt34   T34 0 {t34}
XCph0  PH0 0 cap_cmim w=4.5u l=4.5u  $ 31 fF: a sub-ADC's strobe input
XCph1  PH1 0 cap_cmim w=4.5u l=4.5u
XCph2  PH2 0 cap_cmim w=4.5u l=4.5u
XCph3  PH3 0 cap_cmim w=4.5u l=4.5u
.include $ROOT/cells/ibacs_phase_cosim.sp

* reltol 1e-3 with a 4 ps step limit: within 0.2 % of reltol 1e-4 (20 ps limit) at tt in 70 %
* of its time; the 20 ps limit alone let the stops' hold increment move the gains by 1 to 2 %.
.option reltol=1e-3

.control
save v(ph0) v(ph1) v(ph2) v(ph3) v(out0p) v(out0n) v(out1p) v(out1n) v(out2p) v(out2n)
+ v(out3p) v(out3n) v(vdd)
tran 20p 47n 0 4p
let ph_mid = 0.5*v(vdd)[0]

*---- held levels ----------------------------------------------------------------------------
foreach k 0 1 2 3
  meas tran thi$k when v(ph$k)=$&ph_mid fall=1 td=30n
  meas tran tlo$k when v(ph$k)=$&ph_mid fall=1 td=41n
  let read = thi$k + 1.5n
  meas tran o{$k}p_hi find v(out{$k}p) at=$&read
  meas tran o{$k}n_hi find v(out{$k}n) at=$&read
  let read = tlo$k + 1.5n
  meas tran o{$k}p_lo find v(out{$k}p) at=$&read
  meas tran o{$k}n_lo find v(out{$k}n) at=$&read
  let y{$k}_hi = o{$k}p_hi - o{$k}n_hi
  let y{$k}_lo = o{$k}p_lo - o{$k}n_lo
  let r2_cm{$k} = 0.25*(o{$k}p_hi + o{$k}n_hi + o{$k}p_lo + o{$k}n_lo)
end
print y0_hi y0_lo y1_hi y1_lo y2_hi y2_lo y3_hi y3_lo r2_cm0 r2_cm1 r2_cm2 r2_cm3
.endc
.end
