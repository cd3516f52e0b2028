* noise: input-referred noise, an estimate from .noise in track mode (stretch row noise)
*
* ngspice has no periodic noise analysis and its devices are silent in transient, so the noise
* of the clocked chain is estimated from two static track-state analyses:
*   Rank-1 tracking: CK held high; its load and dummy drivers sit at their restored levels (loads
*   at VBL1, dummies at VBC1). The sample cascode's boosted gate has no DC state, so it is held at
*   VBC1 + 0.87*VDD by a source (k = 0.87 is the boost ratio seen in the tt record run).
*   Rank-2 branch 0 tracking: G0 = VBC2 + 0.87*VDD, GL0 = VBL2, other branches off (their
*   cascodes at VBC2, loads at VDD + 0.1 V), gap cascode off (at VBC2), PH0 high (trim on).
* Integrated output noise over 100 kHz..100 GHz (onoise_total, in V rms) equals the sampled
* noise of a one-pole stage.
* sigma1^2 at Rank-1's output, sigma12^2 at branch 0's output; the estimate
*     vin_rms = sqrt(A2^2 sigma1^2 + sigma12^2) / (A1 A2)
* counts Rank-1's noise once fully sampled and again through Rank-2 (an upper estimate).
vdd VDD 0 {vdd}
iref VDD IREF 50u
vrst RSTN 0 {vdd}
vck CK 0 {vdd}
vcm cm 0 1.0
vd dn 0 dc 0 ac 1
ep inp0 cm dn 0 0.5
en inn0 cm dn 0 -0.5
rsp inp0 INP 25
rsn inn0 INN 25
xbias VDD 0 IREF RSTN NB1 NB2 VBL1 VBL2 VBC1 VBC2 ibacs_bias
xr1 VDD 0 INP INN CK RSTN V1P V1N VBL1 VBC1 NB1 ibacs_r1
vgc xr1.gc VBC1 {0.87*vdd}
xr2 VDD 0 V1P V1N O0P O0N O1P O1N O2P O2N O3P O3N G0 VBC2 VBC2 VBC2 VBL2 GOFF GOFF GOFF VBC2 NB2
+ 0 0 0 0 VDD 0 0 0 0 VDD 0 0 0 0 VDD 0 0 0 0 VDD VDD 0 0 0 ibacs_r2
vg0 G0 VBC2 {0.87*vdd}
vgoff GOFF 0 {vdd+0.1}
xl0 O0P O0N 0 ibacs_cload
.control
ac lin 1 1meg 1meg
let a1 = mag(v(v1p)-v(v1n))
let a12 = mag(v(o0p)-v(o0n))
let gain1 = a1
let gain12 = a12
print gain1 gain12
noise v(v1p,v1n) vd dec 20 100k 100g
noise v(o0p,o0n) vd dec 20 100k 100g
setplot noise2
let sig1 = onoise_total
setplot noise4
let sig12 = onoise_total
setplot ac1
let a2 = ac1.gain12/ac1.gain1
let vin_rms_mv = 1000*sqrt(a2*a2*noise2.sig1*noise2.sig1 + noise4.sig12*noise4.sig12)/ac1.gain12
print vin_rms_mv
.endc
.end
