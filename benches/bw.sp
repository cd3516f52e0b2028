* bw: Rank-1's tracking bandwidth from a 25 ohm source (row bandwidth; review finding R11)
*
* Rank-1 with its bias, loaded by Rank-2's input (ibacs_r2 held statically with its gap branch on:
* the input pair sees its working bias, the branches are off). Five simultaneous tones of 40 mVpp
* differential each, coherent with a 32-sample record at 1 GS/s and off the k*fs/2 grid (their
* aliases fall in bins 3, 7, 13, 5, 9; a tone on the grid aliases to DC or Nyquist and reads a
* phase-dependent amplitude). The held differential output is read 0.5 ns after each CK fall;
* the post fits each tone's amplitude and a one-pole |H(f)|, and prints f3db_ghz.
* Reset 3 ns with CK running, then 27 ns for the gain servos, then 32 samples.
vdd VDD 0 {vdd}
iref VDD IREF 50u
vrst RSTN 0 pwl(0 0 3n 0 3.05n {vdd})
vck ck0 0 pulse(0 {vdd} 0.5n 40p 40p 460p 1n)
rck ck0 CK 50
vp0 tp0 0 dc 1.0 sin(1.0 20m 93.75meg)
vp1 tp1 tp0 dc 0 sin(0 20m 1.21875g)
vp2 tp2 tp1 dc 0 sin(0 20m 1.40625g)
vp3 tp3 tp2 dc 0 sin(0 20m 2.15625g)
vp4 tp4 tp3 dc 0 sin(0 20m 3.28125g)
vn0 tn0 0 dc 1.0 sin(1.0 -20m 93.75meg)
vn1 tn1 tn0 dc 0 sin(0 -20m 1.21875g)
vn2 tn2 tn1 dc 0 sin(0 -20m 1.40625g)
vn3 tn3 tn2 dc 0 sin(0 -20m 2.15625g)
vn4 tn4 tn3 dc 0 sin(0 -20m 3.28125g)
rsp tp4 INP 25
rsn tn4 INN 25
xbias VDD 0 IREF RSTN NB1 NB2 VBL1 VBL2 VBC1 VBC2 ibacs_bias
xr1 VDD 0 INP INN CK RSTN V1P V1N VBL1 VBC1 NB1 ibacs_r1
* Rank-2 as the load: branch cascodes off (at VBC2), loads on (at VBL2), gap cascode on.
xr2 VDD 0 V1P V1N O0P O0N O1P O1N O2P O2N O3P O3N VBC2 VBC2 VBC2 VBC2 VBL2 VBL2 VBL2 VBL2 VDD NB2
+ 0 0 0 0 VDD 0 0 0 0 VDD 0 0 0 0 VDD 0 0 0 0 VDD 0 0 0 0 ibacs_r2
.control
tran 20p 65n
set wr_singlescale
set wr_vecnames
let ck = v(ck)
let vop = v(v1p)
let von = v(v1n)
wrdata wave.txt ck vop von
.endc
.end
