*-------------------------------------------------------------------------------------------
* loop.sp                   Phase margin of the two gain servos
*-------------------------------------------------------------------------------------------

*---- supply and bias ----------------------------------------------------------------------
* Two further servos, fed by a real ibacs_bias, each opened between OUT and FB (one net in
* the product). .ac of a static point suffices: the servo has no boosted node.
vdd   VDD   0     {vdd}
iref  VDD   IREF  50u
vrb   RB    0     0  $ no reset park
vrst  RSTN  0     {vdd}
xbias VDD 0 IREF RSTN NB1 NB2 VBL1 VBL2 VBC1 VBC2 ibacs_bias

*---- Rank-1 servo, opened -----------------------------------------------------------------
xs1   VDD 0 IREF NB1 RB OUT1 FB1 ibacs_servo wpair=4u lpair=0.13u wload=1.65u lload=0.13u wdeg=2u ldeg=20u wfix=1u lfix=2u lra=10u smiller=15u
XCl1  OUT1  0  cap_cmim  w=14u  l=14u  $ 0.3 pF, as on VBL1 in ibacs_bias
lb1   OUT1  FB1   1G  $ DC loop closed
ci1   FB1   inj1  1  $ test signal onto FB, the replica's gate side
vi1   inj1  0     dc 0 ac 1

*---- Rank-2 servo, opened -----------------------------------------------------------------
xs2   VDD 0 IREF NB2 RB OUT2 FB2 ibacs_servo wpair=0.8125u lpair=0.13u wload=1.75u lload=0.2u wdeg=0.5u ldeg=3.6u wfix=0.5u lfix=1.8u lra=12u
XCl2  OUT2  0  cap_cmim  w=14u  l=14u
lb2   OUT2  FB2   1G
ci2   FB2   inj2  1
vi2   inj2  0     dc 0 ac 1
.option reltol=1e-4

*---- loop gain T = -v(OUT)/v(FB), margin 180 deg + phase where |T| = 1 --------------------
.control
ac dec 40 1k 10g
let t1 = -v(out1)/v(fb1)
let t2 = -v(out2)/v(fb2)
let t1db = db(t1)
let t2db = db(t2)
let t1ph = cph(t1)*180/pi
let t2ph = cph(t2)*180/pi
meas ac dc_gain1_db find t1db at=1k
meas ac dc_gain2_db find t2db at=1k
meas ac ugf1_hz when t1db=0
meas ac ugf2_hz when t2db=0
meas ac ph1 find t1ph when t1db=0
meas ac ph2 find t2ph when t2db=0
let pm1 = 180 + ph1
let pm2 = 180 + ph2
let phase_margin_deg = min(pm1, pm2)
print pm1 pm2 phase_margin_deg
.endc
.end
