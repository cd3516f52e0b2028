* ---------------------------------------------------------------------------------------------
* rank2: Rank-2 held against tracked gain, stops
* ---------------------------------------------------------------------------------------------
* Rank-2 alone, with its driver, bias and phase logic; Rank-1's outputs are DC levels at its
* output common mode (VDD - 0.13 V) through 300 ohm. The bias block's servos run from 0 s (its
* RSTN tied high), so the operating point is the servos' static solution and no settling is
* simulated; the drivers leave reset at 2 ns. Differential input +100 mV until 11 ns, -100 mV
* after. Branch k is read just before its window closes (tracked) and 1.5 ns after its PHk
* falls (held), once past 6 ns and once past 12 ns.
* ---------------------------------------------------------------------------------------------
.param vcm={vdd-0.13} vd=0.1

* ---- supplies and stimulus ------------------------------------------------------------------
vdd      VDD    0      {vdd}
iref     VDD    IREF   50u
vhi      VHI    0      {vdd}
vrst     RSTN   0      pwl(0 0 2n 0 2.05n {vdd})
vck      ck0    0      pulse(0 {vdd} 0.5n 40p 40p 460p 1n)
rck      ck0    CK     50
vip      vip0   0      pwl(0 {vcm+vd/2} 11n {vcm+vd/2} 11.05n {vcm-vd/2})
vin      vin0   0      pwl(0 {vcm-vd/2} 11n {vcm-vd/2} 11.05n {vcm+vd/2})
rip      vip0   VIP    300
rin      vin0   VIN    300

* ---- Rank-2 with its driver, bias and logic -------------------------------------------------
xbias VDD 0 IREF VHI NB1 NB2 VBL1 VBL2 VBC1 VBC2 ibacs_bias
xph   VDD 0 CK RSTN EN0 EN1 EN2 EN3 ibacs_phase
xdrv  VDD 0 CK RSTN EN0 EN1 EN2 EN3 G0 G1 G2 G3 GL0 GL1 GL2 GL3 GD VBL2 VBC2 PH0 PH1 PH2 PH3
+     ibacs_r2_drv
xr2   VDD 0 VIP VIN OUT0P OUT0N OUT1P OUT1N OUT2P OUT2N OUT3P OUT3N G0 G1 G2 G3 GL0 GL1 GL2 GL3
+     GD NB2 0 0 0 0 VHI 0 0 0 0 VHI 0 0 0 0 VHI 0 0 0 0 VHI PH0 PH1 PH2 PH3 ibacs_r2
xl0   OUT0P OUT0N 0 ibacs_cload
xl1   OUT1P OUT1N 0 ibacs_cload
xl2   OUT2P OUT2N 0 ibacs_cload
xl3   OUT3P OUT3N 0 ibacs_cload
XCph0 PH0 0 cap_cmim w=4.5u l=4.5u  $ sub-ADC strobe, 31 fF
XCph1 PH1 0 cap_cmim w=4.5u l=4.5u
XCph2 PH2 0 cap_cmim w=4.5u l=4.5u
XCph3 PH3 0 cap_cmim w=4.5u l=4.5u

* ---- load conductance probes ----------------------------------------------------------------
* One load device a branch at a fixed 50 mV drop: its current is the load's conductance.
vpr      VPR    0      {vdd-0.05}
XMq0 VPR GL0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u mm_ok=0
XMq1 VPR GL1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u mm_ok=0
XMq2 VPR GL2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u mm_ok=0
XMq3 VPR GL3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u mm_ok=0
.include $ROOT/cells/ibacs_phase_cosim.sp

.control
save v(vdd) v(ck) v(ph0) v(ph1) v(ph2) v(ph3) v(out0p) v(out0n) v(out1p) v(out1n) v(out2p) v(out2n)
+ v(out3p) v(out3n) v(g0) v(gl0) v(gd) v(vbl2) v(vbc2)
+ @n.xmq0.nsg13_lv_pmos[ids] @n.xmq1.nsg13_lv_pmos[ids] @n.xmq2.nsg13_lv_pmos[ids]
+ @n.xmq3.nsg13_lv_pmos[ids]
+ @n.xr2.xmc01.nsg13_lv_nmos[ids] @n.xr2.xmc02.nsg13_lv_nmos[ids]
+ @n.xr2.xmc11.nsg13_lv_nmos[ids] @n.xr2.xmc12.nsg13_lv_nmos[ids]
+ @n.xr2.xmc21.nsg13_lv_nmos[ids] @n.xr2.xmc22.nsg13_lv_nmos[ids]
+ @n.xr2.xmc31.nsg13_lv_nmos[ids] @n.xr2.xmc32.nsg13_lv_nmos[ids]
tran 5p 20n
let ph_mid = 0.5*v(vdd)[0]
let vbl2_v = v(vbl2)[length(v(vbl2))-1]
let vbc2_v = v(vbc2)[length(v(vbc2))-1]
let ic0 = @n.xr2.xmc01.nsg13_lv_nmos[ids] + @n.xr2.xmc02.nsg13_lv_nmos[ids]
let ic1 = @n.xr2.xmc11.nsg13_lv_nmos[ids] + @n.xr2.xmc12.nsg13_lv_nmos[ids]
let ic2 = @n.xr2.xmc21.nsg13_lv_nmos[ids] + @n.xr2.xmc22.nsg13_lv_nmos[ids]
let ic3 = @n.xr2.xmc31.nsg13_lv_nmos[ids] + @n.xr2.xmc32.nsg13_lv_nmos[ids]
let gq0 = abs(@n.xmq0.nsg13_lv_pmos[ids])
let gq1 = abs(@n.xmq1.nsg13_lv_pmos[ids])
let gq2 = abs(@n.xmq2.nsg13_lv_pmos[ids])
let gq3 = abs(@n.xmq3.nsg13_lv_pmos[ids])
let d0 = v(out0p) - v(out0n)
let d1 = v(out1p) - v(out1n)
let d2 = v(out2p) - v(out2n)
let d3 = v(out3p) - v(out3n)
let c0 = 0.5*(v(out0p) + v(out0n))
let c1 = 0.5*(v(out1p) + v(out1n))
let c2 = 0.5*(v(out2p) + v(out2n))
let c3 = 0.5*(v(out3p) + v(out3n))
* ---- branch k: close at the CK rise before PHk's fall; tracked, held, stops ------------------
meas tran fa0 when v(ph0)=$&ph_mid fall=1 td=6n
meas tran fb0 when v(ph0)=$&ph_mid fall=1 td=12n
let sa0 = fa0 - 0.6n
let sb0 = fb0 - 0.6n
meas tran ka0 when v(ck)=$&ph_mid rise=1 td=$&sa0
meas tran kb0 when v(ck)=$&ph_mid rise=1 td=$&sb0
let ra0 = fa0 + 1.5n
let rb0 = fb0 + 1.5n
let ob0 = kb0 - 0.05n
let wb0 = kb0 - 0.2n
meas tran ha0 find d0 at=$&ra0
meas tran hb0 find d0 at=$&rb0
meas tran ion0 find ic0 at=$&ob0
meas tran gon0 find gq0 at=$&ob0
let ion0_10 = 0.1*ion0
let gon0_10 = 0.1*gon0
meas tran ti0 when ic0=$&ion0_10 fall=1 td=$&wb0
meas tran tg0 when gq0=$&gon0_10 fall=1 td=$&wb0
let wa0 = ka0 - 0.2n
let oa0 = ka0 - 0.05n
meas tran iona0 find ic0 at=$&oa0
let iona0_10 = 0.1*iona0
meas tran tia0 when ic0=$&iona0_10 fall=1 td=$&wa0
let qa0 = tia0 - 30p
let qb0 = ti0 - 30p
meas tran ta0 find d0 at=$&qa0
meas tran tb0 find d0 at=$&qb0
let hc = fb0 + 0.2n
let he = fb0 + 2.8n
meas tran hc0 find d0 at=$&hc
meas tran he0 find d0 at=$&he
meas tran mb0 find c0 at=$&rb0
meas tran ma0 find c0 at=$&qb0
meas tran fa1 when v(ph1)=$&ph_mid fall=1 td=6n
meas tran fb1 when v(ph1)=$&ph_mid fall=1 td=12n
let sa1 = fa1 - 0.6n
let sb1 = fb1 - 0.6n
meas tran ka1 when v(ck)=$&ph_mid rise=1 td=$&sa1
meas tran kb1 when v(ck)=$&ph_mid rise=1 td=$&sb1
let ra1 = fa1 + 1.5n
let rb1 = fb1 + 1.5n
let ob1 = kb1 - 0.05n
let wb1 = kb1 - 0.2n
meas tran ha1 find d1 at=$&ra1
meas tran hb1 find d1 at=$&rb1
meas tran ion1 find ic1 at=$&ob1
meas tran gon1 find gq1 at=$&ob1
let ion1_10 = 0.1*ion1
let gon1_10 = 0.1*gon1
meas tran ti1 when ic1=$&ion1_10 fall=1 td=$&wb1
meas tran tg1 when gq1=$&gon1_10 fall=1 td=$&wb1
let wa1 = ka1 - 0.2n
let oa1 = ka1 - 0.05n
meas tran iona1 find ic1 at=$&oa1
let iona1_10 = 0.1*iona1
meas tran tia1 when ic1=$&iona1_10 fall=1 td=$&wa1
let qa1 = tia1 - 30p
let qb1 = ti1 - 30p
meas tran ta1 find d1 at=$&qa1
meas tran tb1 find d1 at=$&qb1
meas tran fa2 when v(ph2)=$&ph_mid fall=1 td=6n
meas tran fb2 when v(ph2)=$&ph_mid fall=1 td=12n
let sa2 = fa2 - 0.6n
let sb2 = fb2 - 0.6n
meas tran ka2 when v(ck)=$&ph_mid rise=1 td=$&sa2
meas tran kb2 when v(ck)=$&ph_mid rise=1 td=$&sb2
let ra2 = fa2 + 1.5n
let rb2 = fb2 + 1.5n
let ob2 = kb2 - 0.05n
let wb2 = kb2 - 0.2n
meas tran ha2 find d2 at=$&ra2
meas tran hb2 find d2 at=$&rb2
meas tran ion2 find ic2 at=$&ob2
meas tran gon2 find gq2 at=$&ob2
let ion2_10 = 0.1*ion2
let gon2_10 = 0.1*gon2
meas tran ti2 when ic2=$&ion2_10 fall=1 td=$&wb2
meas tran tg2 when gq2=$&gon2_10 fall=1 td=$&wb2
let wa2 = ka2 - 0.2n
let oa2 = ka2 - 0.05n
meas tran iona2 find ic2 at=$&oa2
let iona2_10 = 0.1*iona2
meas tran tia2 when ic2=$&iona2_10 fall=1 td=$&wa2
let qa2 = tia2 - 30p
let qb2 = ti2 - 30p
meas tran ta2 find d2 at=$&qa2
meas tran tb2 find d2 at=$&qb2
meas tran fa3 when v(ph3)=$&ph_mid fall=1 td=6n
meas tran fb3 when v(ph3)=$&ph_mid fall=1 td=12n
let sa3 = fa3 - 0.6n
let sb3 = fb3 - 0.6n
meas tran ka3 when v(ck)=$&ph_mid rise=1 td=$&sa3
meas tran kb3 when v(ck)=$&ph_mid rise=1 td=$&sb3
let ra3 = fa3 + 1.5n
let rb3 = fb3 + 1.5n
let ob3 = kb3 - 0.05n
let wb3 = kb3 - 0.2n
meas tran ha3 find d3 at=$&ra3
meas tran hb3 find d3 at=$&rb3
meas tran ion3 find ic3 at=$&ob3
meas tran gon3 find gq3 at=$&ob3
let ion3_10 = 0.1*ion3
let gon3_10 = 0.1*gon3
meas tran ti3 when ic3=$&ion3_10 fall=1 td=$&wb3
meas tran tg3 when gq3=$&gon3_10 fall=1 td=$&wb3
let wa3 = ka3 - 0.2n
let oa3 = ka3 - 0.05n
meas tran iona3 find ic3 at=$&oa3
let iona3_10 = 0.1*iona3
meas tran tia3 when ic3=$&iona3_10 fall=1 td=$&wa3
let qa3 = tia3 - 30p
let qb3 = ti3 - 30p
meas tran ta3 find d3 at=$&qa3
meas tran tb3 find d3 at=$&qb3
* ---- figures ---------------------------------------------------------------------------------
let track0 = (ta0 - tb0) / 0.2
let track1 = (ta1 - tb1) / 0.2
let track2 = (ta2 - tb2) / 0.2
let track3 = (ta3 - tb3) / 0.2
let gain0 = (ha0 - hb0) / 0.2
let gain1 = (ha1 - hb1) / 0.2
let gain2 = (ha2 - hb2) / 0.2
let gain3 = (ha3 - hb3) / 0.2
let track_mean = (track0 + track1 + track2 + track3) / 4
let gain_mean = (gain0 + gain1 + gain2 + gain3) / 4
let held_to_track = gain_mean / track_mean
let stop0_ps = (tg0 - ti0) * 1e12
let stop1_ps = (tg1 - ti1) * 1e12
let stop2_ps = (tg2 - ti2) * 1e12
let stop3_ps = (tg3 - ti3) * 1e12
let istop0_ps = (ti0 - kb0) * 1e12
let gstop0_ps = (tg0 - kb0) * 1e12
let droop_pct = 100 * (he0 - hc0) / hc0
let cm_step_mv = 1000 * (mb0 - ma0)
let branch_gain_dev_pct = 100 * (gain0 - gain_mean) / gain_mean * sqrt(4/3)
print track0 track1 track2 track3 track_mean
print gain0 gain1 gain2 gain3 gain_mean held_to_track
print istop0_ps gstop0_ps stop0_ps stop1_ps stop2_ps stop3_ps
print droop_pct cm_step_mv vbl2_v vbc2_v branch_gain_dev_pct
.endc
.end
