*-------------------------------------------------------------------------------------------
* noise.sp                  Input-referred noise, track-mode estimate
*-------------------------------------------------------------------------------------------

*---- supply and bias, clock held high (track) ---------------------------------------------
vdd    VDD     0     {vdd}
iref   VDD     IREF  50u
vrst   RSTN    0     {vdd}
vck    CK      0     {vdd}

*---- input, 1.0 V common mode, unit differential ac, 25 ohm a side ------------------------
vcm    cm      0     1.0
vd     dn      0     dc 0 ac 1
ep     inp0    cm    dn  0  0.5
en     inn0    cm    dn  0  -0.5
rsp    inp0    INP   25
rsn    inn0    INN   25

*---- Rank-1 tracking ----------------------------------------------------------------------
* CK high: GL (loads and dummies) sits at its restored level VBL1. The sample cascode's
* boosted gate has no DC state, so a source holds it at VBC1 + k VDD, k = 0.87 the boost ratio
* seen in the tt record run.
xbias  VDD 0 IREF RSTN NB1 NB2 VBL1 VBL2 VBC1 VBC2 ibacs_bias
xr1    VDD 0 INP INN CK RSTN V1P V1N VBL1 VBC1 NB1 GC GL CKB CKP ibacs_r1
vgc    GC      VBC1  {0.87*vdd}

*---- Rank-2, branch 0 tracking ------------------------------------------------------------
* G0 boosted as GC above, GL0 at VBL2, PH0 high (trim on). Other branches off (cascodes at
* VBC2, loads at VDD + 0.1 V), gap cascode off (at VBC2).
xr2    VDD 0 V1P V1N O0P O0N O1P O1N O2P O2N O3P O3N G0 VBC2 VBC2 VBC2 VBL2 GOFF GOFF GOFF VBC2 NB2
+ 0 0 0 0 VDD 0 0 0 0 VDD 0 0 0 0 VDD 0 0 0 0 VDD VDD 0 0 0 ibacs_r2
vg0    G0      VBC2  {0.87*vdd}
vgoff  GOFF    0     {vdd+0.1}
xl0    O0P  O0N  0  ibacs_cload

.control
*---- gains to Rank-1's and branch 0's outputs ---------------------------------------------
ac lin 1 1meg 1meg
let a1 = mag(v(v1p)-v(v1n))
let a12 = mag(v(o0p)-v(o0n))
let gain1 = a1
let gain12 = a12
print gain1 gain12

*---- output noise, static track state -----------------------------------------------------
* ngspice has no periodic noise analysis and its devices are silent in transient, so the
* clocked chain's noise is estimated from two static track-state analyses. The output noise
* integrated over 100 kHz to 100 GHz equals the sampled noise of a one-pole stage.
noise v(v1p,v1n) vd dec 20 100k 100g
noise v(o0p,o0n) vd dec 20 100k 100g
setplot noise2
let sig1 = onoise_total
setplot noise4
let sig12 = onoise_total

*---- input-referred estimate --------------------------------------------------------------
* vin = sqrt(A2^2 sig1^2 + sig12^2) / (A1 A2): Rank-1's noise counts once fully sampled and
* again through Rank-2, an upper estimate.
setplot ac1
let a2 = ac1.gain12/ac1.gain1
let vin_rms_mv = 1000*sqrt(a2*a2*noise2.sig1*noise2.sig1 + noise4.sig12*noise4.sig12)/ac1.gain12
print vin_rms_mv
.endc
.end
