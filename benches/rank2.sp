*-------------------------------------------------------------------------------------------
* rank2.sp                  Rank-2 held against tracked gain, stops
*-------------------------------------------------------------------------------------------

*---- levels -------------------------------------------------------------------------------
* Rank-1's outputs as DC levels at its output common mode, VDD - 0.13 V, through 300 ohm
.param vcm={vdd-0.13} vd=0.1

*---- supplies and stimulus ----------------------------------------------------------------
* The input is +100 mV, -100 mV from 16 ns and +100 mV again from 24 ns, so each branch is read
* in four ring turns (+ - - +) and the servo's slow settle after the drivers start (the
* restore charge moves VBL2 for about 12 ns) cancels to first order in every branch's gain.
vdd    VDD   0     {vdd}
iref   VDD   IREF  50u
vhi    VHI   0     {vdd}                      $ bias RSTN high from 0 s: servos start at their static point
vrst   RSTN  0     pwl(0 0 2n 0 2.05n {vdd})  $ drivers out of reset at 2 ns
vck    ck0   0     pulse(0 {vdd} 0.5n 40p 40p 460p 1n)
rck    ck0   CK    50
vip    vip0  0     pwl(0 {vcm+vd/2} 16n {vcm+vd/2} 16.05n {vcm-vd/2} 24n {vcm-vd/2} 24.05n {vcm+vd/2})
vin    vin0  0     pwl(0 {vcm-vd/2} 16n {vcm-vd/2} 16.05n {vcm+vd/2} 24n {vcm+vd/2} 24.05n {vcm-vd/2})
rip    vip0  VIP   300
rin    vin0  VIN   300

*---- Rank-2 with its driver, bias and logic -----------------------------------------------
xbias  VDD 0 IREF VHI NB1 NB2 VBL1 VBL2 VBC1 VBC2 ibacs_bias
xph    VDD 0 CK RSTN EN0 EN1 EN2 EN3 ibacs_phase
xdrv   VDD 0 CK RSTN EN0 EN1 EN2 EN3 G0 G1 G2 G3 GL0 GL1 GL2 GL3 GD VBL2 VBC2 PH0 PH1 PH2 PH3
+      TR0 TR1 TR2 TR3 ibacs_r2_drv
xr2    VDD 0 VIP VIN OUT0P OUT0N OUT1P OUT1N OUT2P OUT2N OUT3P OUT3N G0 G1 G2 G3 GL0 GL1 GL2 GL3
+      GD NB2 0 0 0 0 VHI 0 0 0 0 VHI 0 0 0 0 VHI 0 0 0 0 VHI TR0 TR1 TR2 TR3 ibacs_r2
xl0    OUT0P  OUT0N  0    ibacs_cload
xl1    OUT1P  OUT1N  0    ibacs_cload
xl2    OUT2P  OUT2N  0    ibacs_cload
xl3    OUT3P  OUT3N  0    ibacs_cload
XCph0  PH0    0      cap_cmim  w=4.5u  l=4.5u  $ sub-ADC strobe, 31 fF
XCph1  PH1    0      cap_cmim  w=4.5u  l=4.5u
XCph2  PH2    0      cap_cmim  w=4.5u  l=4.5u
XCph3  PH3    0      cap_cmim  w=4.5u  l=4.5u

*---- load conductance probes --------------------------------------------------------------
* One load device a branch at a fixed 50 mV drop: its current is the load's conductance.
vpr    VPR   0     {vdd-0.05}
XMq0   VPR    GL0    VDD  VDD  sg13_lv_pmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u  mm_ok=0
XMq1   VPR    GL1    VDD  VDD  sg13_lv_pmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u  mm_ok=0
XMq2   VPR    GL2    VDD  VDD  sg13_lv_pmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u  mm_ok=0
XMq3   VPR    GL3    VDD  VDD  sg13_lv_pmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u  mm_ok=0

*---- phase logic in d_cosim ---------------------------------------------------------------
.include $ROOT/cells/ibacs_phase_cosim.sp

.control
save i(vdd) v(vdd) v(ck) v(vip) v(xr2.d1) v(xr2.taila) v(g1) v(gl1) v(ph0) v(ph1) v(ph2) v(ph3) v(out0p) v(out0n) v(out1p) v(out1n) v(out2p) v(out2n)
+ v(out3p) v(out3n) v(g0) v(gl0) v(gd) v(vbl2) v(vbc2)
+ @n.xmq0.nsg13_lv_pmos[ids] @n.xmq1.nsg13_lv_pmos[ids] @n.xmq2.nsg13_lv_pmos[ids]
+ @n.xmq3.nsg13_lv_pmos[ids]
+ @n.xr2.xmc01.nsg13_lv_nmos[ids] @n.xr2.xmc02.nsg13_lv_nmos[ids]
+ @n.xr2.xmc11.nsg13_lv_nmos[ids] @n.xr2.xmc12.nsg13_lv_nmos[ids]
+ @n.xr2.xmc21.nsg13_lv_nmos[ids] @n.xr2.xmc22.nsg13_lv_nmos[ids]
+ @n.xr2.xmc31.nsg13_lv_nmos[ids] @n.xr2.xmc32.nsg13_lv_nmos[ids]
tran 5p 29.8n

*---- branch currents, load conductances, outputs ------------------------------------------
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

*---- branch k: turns A B C D; tracked, held, stops at turn B ------------------------------
* Each turn: f the PHk fall, k the CK rise that closes the window, ion the cascode current
* 50 ps before it, ti its fall to 10 %; t the tracked level 30 ps before ti, h the held level
* 1.5 ns after f. tg the load conductance's fall to 10 % at turn B.
* branch 0
meas tran fa0 when v(ph0)=$&ph_mid fall=1 td=12.4n
let sa0 = fa0 - 0.8n
meas tran ka0 when v(ck)=$&ph_mid rise=1 td=$&sa0
let wa0 = ka0 - 0.2n
let oa0 = ka0 - 0.05n
meas tran iona0 find ic0 at=$&oa0
let iona0_10 = 0.1*iona0
meas tran tia0 when ic0=$&iona0_10 fall=1 td=$&wa0
let qa0 = tia0 - 30p
let ra0 = fa0 + 1.5n
meas tran ta0 find d0 at=$&qa0
meas tran ha0 find d0 at=$&ra0
meas tran fb0 when v(ph0)=$&ph_mid fall=1 td=16.4n
let sb0 = fb0 - 0.8n
meas tran kb0 when v(ck)=$&ph_mid rise=1 td=$&sb0
let wb0 = kb0 - 0.2n
let ob0 = kb0 - 0.05n
meas tran ionb0 find ic0 at=$&ob0
let ionb0_10 = 0.1*ionb0
meas tran tib0 when ic0=$&ionb0_10 fall=1 td=$&wb0
let qb0 = tib0 - 30p
let rb0 = fb0 + 1.5n
meas tran tb0 find d0 at=$&qb0
meas tran hb0 find d0 at=$&rb0
meas tran fc0 when v(ph0)=$&ph_mid fall=1 td=20.4n
let sc0 = fc0 - 0.8n
meas tran kc0 when v(ck)=$&ph_mid rise=1 td=$&sc0
let wc0 = kc0 - 0.2n
let oc0 = kc0 - 0.05n
meas tran ionc0 find ic0 at=$&oc0
let ionc0_10 = 0.1*ionc0
meas tran tic0 when ic0=$&ionc0_10 fall=1 td=$&wc0
let qc0 = tic0 - 30p
let rc0 = fc0 + 1.5n
meas tran tc0 find d0 at=$&qc0
meas tran hc0 find d0 at=$&rc0
meas tran fd0 when v(ph0)=$&ph_mid fall=1 td=24.4n
let sd0 = fd0 - 0.8n
meas tran kd0 when v(ck)=$&ph_mid rise=1 td=$&sd0
let wd0 = kd0 - 0.2n
let od0 = kd0 - 0.05n
meas tran iond0 find ic0 at=$&od0
let iond0_10 = 0.1*iond0
meas tran tid0 when ic0=$&iond0_10 fall=1 td=$&wd0
let qd0 = tid0 - 30p
let rd0 = fd0 + 1.5n
meas tran td0 find d0 at=$&qd0
meas tran hd0 find d0 at=$&rd0
meas tran gon0 find gq0 at=$&ob0
let gon0_10 = 0.1*gon0
meas tran tg0 when gq0=$&gon0_10 fall=1 td=$&wb0
* branch 0's droop and common-mode step at turn B
let hq = fb0 + 0.2n
let hz = fb0 + 2.5n
meas tran dq0 find d0 at=$&hq
meas tran dz0 find d0 at=$&hz
meas tran ma0 find c0 at=$&qb0
meas tran mb0 find c0 at=$&rb0

* branch 1
meas tran fa1 when v(ph1)=$&ph_mid fall=1 td=12.4n
let sa1 = fa1 - 0.8n
meas tran ka1 when v(ck)=$&ph_mid rise=1 td=$&sa1
let wa1 = ka1 - 0.2n
let oa1 = ka1 - 0.05n
meas tran iona1 find ic1 at=$&oa1
let iona1_10 = 0.1*iona1
meas tran tia1 when ic1=$&iona1_10 fall=1 td=$&wa1
let qa1 = tia1 - 30p
let ra1 = fa1 + 1.5n
meas tran ta1 find d1 at=$&qa1
meas tran ha1 find d1 at=$&ra1
meas tran fb1 when v(ph1)=$&ph_mid fall=1 td=16.4n
let sb1 = fb1 - 0.8n
meas tran kb1 when v(ck)=$&ph_mid rise=1 td=$&sb1
let wb1 = kb1 - 0.2n
let ob1 = kb1 - 0.05n
meas tran ionb1 find ic1 at=$&ob1
let ionb1_10 = 0.1*ionb1
meas tran tib1 when ic1=$&ionb1_10 fall=1 td=$&wb1
let qb1 = tib1 - 30p
let rb1 = fb1 + 1.5n
meas tran tb1 find d1 at=$&qb1
meas tran hb1 find d1 at=$&rb1
meas tran fc1 when v(ph1)=$&ph_mid fall=1 td=20.4n
let sc1 = fc1 - 0.8n
meas tran kc1 when v(ck)=$&ph_mid rise=1 td=$&sc1
let wc1 = kc1 - 0.2n
let oc1 = kc1 - 0.05n
meas tran ionc1 find ic1 at=$&oc1
let ionc1_10 = 0.1*ionc1
meas tran tic1 when ic1=$&ionc1_10 fall=1 td=$&wc1
let qc1 = tic1 - 30p
let rc1 = fc1 + 1.5n
meas tran tc1 find d1 at=$&qc1
meas tran hc1 find d1 at=$&rc1
meas tran fd1 when v(ph1)=$&ph_mid fall=1 td=24.4n
let sd1 = fd1 - 0.8n
meas tran kd1 when v(ck)=$&ph_mid rise=1 td=$&sd1
let wd1 = kd1 - 0.2n
let od1 = kd1 - 0.05n
meas tran iond1 find ic1 at=$&od1
let iond1_10 = 0.1*iond1
meas tran tid1 when ic1=$&iond1_10 fall=1 td=$&wd1
let qd1 = tid1 - 30p
let rd1 = fd1 + 1.5n
meas tran td1 find d1 at=$&qd1
meas tran hd1 find d1 at=$&rd1
meas tran gon1 find gq1 at=$&ob1
let gon1_10 = 0.1*gon1
meas tran tg1 when gq1=$&gon1_10 fall=1 td=$&wb1

* branch 2
meas tran fa2 when v(ph2)=$&ph_mid fall=1 td=12.4n
let sa2 = fa2 - 0.8n
meas tran ka2 when v(ck)=$&ph_mid rise=1 td=$&sa2
let wa2 = ka2 - 0.2n
let oa2 = ka2 - 0.05n
meas tran iona2 find ic2 at=$&oa2
let iona2_10 = 0.1*iona2
meas tran tia2 when ic2=$&iona2_10 fall=1 td=$&wa2
let qa2 = tia2 - 30p
let ra2 = fa2 + 1.5n
meas tran ta2 find d2 at=$&qa2
meas tran ha2 find d2 at=$&ra2
meas tran fb2 when v(ph2)=$&ph_mid fall=1 td=16.4n
let sb2 = fb2 - 0.8n
meas tran kb2 when v(ck)=$&ph_mid rise=1 td=$&sb2
let wb2 = kb2 - 0.2n
let ob2 = kb2 - 0.05n
meas tran ionb2 find ic2 at=$&ob2
let ionb2_10 = 0.1*ionb2
meas tran tib2 when ic2=$&ionb2_10 fall=1 td=$&wb2
let qb2 = tib2 - 30p
let rb2 = fb2 + 1.5n
meas tran tb2 find d2 at=$&qb2
meas tran hb2 find d2 at=$&rb2
meas tran fc2 when v(ph2)=$&ph_mid fall=1 td=20.4n
let sc2 = fc2 - 0.8n
meas tran kc2 when v(ck)=$&ph_mid rise=1 td=$&sc2
let wc2 = kc2 - 0.2n
let oc2 = kc2 - 0.05n
meas tran ionc2 find ic2 at=$&oc2
let ionc2_10 = 0.1*ionc2
meas tran tic2 when ic2=$&ionc2_10 fall=1 td=$&wc2
let qc2 = tic2 - 30p
let rc2 = fc2 + 1.5n
meas tran tc2 find d2 at=$&qc2
meas tran hc2 find d2 at=$&rc2
meas tran fd2 when v(ph2)=$&ph_mid fall=1 td=24.4n
let sd2 = fd2 - 0.8n
meas tran kd2 when v(ck)=$&ph_mid rise=1 td=$&sd2
let wd2 = kd2 - 0.2n
let od2 = kd2 - 0.05n
meas tran iond2 find ic2 at=$&od2
let iond2_10 = 0.1*iond2
meas tran tid2 when ic2=$&iond2_10 fall=1 td=$&wd2
let qd2 = tid2 - 30p
let rd2 = fd2 + 1.5n
meas tran td2 find d2 at=$&qd2
meas tran hd2 find d2 at=$&rd2
meas tran gon2 find gq2 at=$&ob2
let gon2_10 = 0.1*gon2
meas tran tg2 when gq2=$&gon2_10 fall=1 td=$&wb2

* branch 3
meas tran fa3 when v(ph3)=$&ph_mid fall=1 td=12.4n
let sa3 = fa3 - 0.8n
meas tran ka3 when v(ck)=$&ph_mid rise=1 td=$&sa3
let wa3 = ka3 - 0.2n
let oa3 = ka3 - 0.05n
meas tran iona3 find ic3 at=$&oa3
let iona3_10 = 0.1*iona3
meas tran tia3 when ic3=$&iona3_10 fall=1 td=$&wa3
let qa3 = tia3 - 30p
let ra3 = fa3 + 1.5n
meas tran ta3 find d3 at=$&qa3
meas tran ha3 find d3 at=$&ra3
meas tran fb3 when v(ph3)=$&ph_mid fall=1 td=16.4n
let sb3 = fb3 - 0.8n
meas tran kb3 when v(ck)=$&ph_mid rise=1 td=$&sb3
let wb3 = kb3 - 0.2n
let ob3 = kb3 - 0.05n
meas tran ionb3 find ic3 at=$&ob3
let ionb3_10 = 0.1*ionb3
meas tran tib3 when ic3=$&ionb3_10 fall=1 td=$&wb3
let qb3 = tib3 - 30p
let rb3 = fb3 + 1.5n
meas tran tb3 find d3 at=$&qb3
meas tran hb3 find d3 at=$&rb3
meas tran fc3 when v(ph3)=$&ph_mid fall=1 td=20.4n
let sc3 = fc3 - 0.8n
meas tran kc3 when v(ck)=$&ph_mid rise=1 td=$&sc3
let wc3 = kc3 - 0.2n
let oc3 = kc3 - 0.05n
meas tran ionc3 find ic3 at=$&oc3
let ionc3_10 = 0.1*ionc3
meas tran tic3 when ic3=$&ionc3_10 fall=1 td=$&wc3
let qc3 = tic3 - 30p
let rc3 = fc3 + 1.5n
meas tran tc3 find d3 at=$&qc3
meas tran hc3 find d3 at=$&rc3
meas tran fd3 when v(ph3)=$&ph_mid fall=1 td=24.4n
let sd3 = fd3 - 0.8n
meas tran kd3 when v(ck)=$&ph_mid rise=1 td=$&sd3
let wd3 = kd3 - 0.2n
let od3 = kd3 - 0.05n
meas tran iond3 find ic3 at=$&od3
let iond3_10 = 0.1*iond3
meas tran tid3 when ic3=$&iond3_10 fall=1 td=$&wd3
let qd3 = tid3 - 30p
let rd3 = fd3 + 1.5n
meas tran td3 find d3 at=$&qd3
meas tran hd3 find d3 at=$&rd3
meas tran gon3 find gq3 at=$&ob3
let gon3_10 = 0.1*gon3
meas tran tg3 when gq3=$&gon3_10 fall=1 td=$&wb3

*---- stress on Rank-2's boosted devices (|V| between two terminals) -----------------------
let s_gap_gs   = v(gd) - v(xr2.d1)
let s_gap_gd   = v(gd) - v(vdd)
let s_casc_gs  = v(g0) - v(xr2.d1)
let s_casc_gd  = v(g0) - v(out0n)
let s_load_gd  = v(gl0) - v(out0n)
let s_load_gs  = v(gl0) - v(vdd)
let s_pair_gd  = v(vip) - v(xr2.d1)
let s_pair_ds  = v(xr2.d1) - v(xr2.taila)
let s_casc_ds  = v(out0n) - v(xr2.d1)
let s_all = abs(s_gap_gs)
let s_all = s_all * (s_all ge abs(s_gap_gd)) + abs(s_gap_gd) * (s_all lt abs(s_gap_gd))
let s_all = s_all * (s_all ge abs(s_casc_gs)) + abs(s_casc_gs) * (s_all lt abs(s_casc_gs))
let s_all = s_all * (s_all ge abs(s_casc_gd)) + abs(s_casc_gd) * (s_all lt abs(s_casc_gd))
let s_all = s_all * (s_all ge abs(s_load_gd)) + abs(s_load_gd) * (s_all lt abs(s_load_gd))
let s_all = s_all * (s_all ge abs(s_load_gs)) + abs(s_load_gs) * (s_all lt abs(s_load_gs))
let s_all = s_all * (s_all ge abs(s_pair_gd)) + abs(s_pair_gd) * (s_all lt abs(s_pair_gd))
let s_all = s_all * (s_all ge abs(s_pair_ds)) + abs(s_pair_ds) * (s_all lt abs(s_pair_ds))
let s_all = s_all * (s_all ge abs(s_casc_ds)) + abs(s_casc_ds) * (s_all lt abs(s_casc_ds))
* power and boosted levels
meas tran idd_a avg i(vdd) from=20.5n to=28.5n
let power_mw = -1000 * idd_a * v(vdd)[0]
meas tran stress_core_v max s_all from=2n to=29.8n
meas tran gl_off_v max v(gl1) from=8n to=29.8n
meas tran gd_hi_v max v(gd) from=8n to=29.8n
meas tran g_hi_v max v(g1) from=8n to=29.8n
let gl_off_above_vdd_mv = 1000 * (gl_off_v - v(vdd)[0])

*---- figures ------------------------------------------------------------------------------
* gains over the four turns, + - - + at 0.1 V each
let track0 = (ta0 + td0 - tb0 - tc0) / 0.4
let track1 = (ta1 + td1 - tb1 - tc1) / 0.4
let track2 = (ta2 + td2 - tb2 - tc2) / 0.4
let track3 = (ta3 + td3 - tb3 - tc3) / 0.4
let gain0 = (ha0 + hd0 - hb0 - hc0) / 0.4
let gain1 = (ha1 + hd1 - hb1 - hc1) / 0.4
let gain2 = (ha2 + hd2 - hb2 - hc2) / 0.4
let gain3 = (ha3 + hd3 - hb3 - hc3) / 0.4
let track_mean = (track0 + track1 + track2 + track3) / 4
let gain_mean = (gain0 + gain1 + gain2 + gain3) / 4
let held_to_track = gain_mean / track_mean
* stop gap: load less current
let stop0_ps = (tg0 - tib0) * 1e12
let stop1_ps = (tg1 - tib1) * 1e12
let stop2_ps = (tg2 - tib2) * 1e12
let stop3_ps = (tg3 - tib3) * 1e12
* branch 0's stops after the closing CK rise
let istop0_ps = (tib0 - kb0) * 1e12
let gstop0_ps = (tg0 - kb0) * 1e12
* branch 0's droop over the hold, common-mode step, spread
let droop_pct = 100 * (dz0 - dq0) / dq0
let cm_step_mv = 1000 * (mb0 - ma0)
let branch_gain_dev_pct = 100 * (gain0 - gain_mean) / gain_mean * sqrt(4/3)
print track0 track1 track2 track3 track_mean
print gain0 gain1 gain2 gain3 gain_mean held_to_track
print istop0_ps gstop0_ps stop0_ps stop1_ps stop2_ps stop3_ps
print droop_pct cm_step_mv vbl2_v vbc2_v branch_gain_dev_pct
print stress_core_v gl_off_above_vdd_mv gd_hi_v g_hi_v power_mw
.endc
.end
