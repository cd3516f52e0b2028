*-------------------------------------------------------------------------------------------
* model_track.sp            Track-mode poles and Rank-2 transfer
*-------------------------------------------------------------------------------------------
* The noise deck's track state: CK held high, Rank-1's sample cascode gate held at
* VBC1 + 0.87 VDD (a boosted level has no DC state; 0.87 is the boost ratio of the tt record),
* Rank-2's branch 0 open with G0 at VBC2 + 0.87 VDD and GL0 at VBL2, loaded by a sub-ADC. The
* input is swept until Rank-1's output spans Rank-2's full-scale held input (xa) at code 16;
* the poles come from .ac at zero input.
.param xa=0.15 kboost=0.87

*---- supplies and stimulus ------------------------------------------------------------------
vdd    VDD    0      {vdd}
iref   VDD    IREF   50u
vrst   RSTN   0      {vdd}
vck    CK     0      {vdd}
vcm    CM     0      1.0
vd     DN     0      dc 0 ac 1
ep     inp0   CM     DN  0  0.5
en     inn0   CM     DN  0  -0.5
rsp    inp0   INP    25
rsn    inn0   INN    25
vxa    XA     0      {xa}

*---- Rank-1 tracking into Rank-2's branch 0 ---------------------------------------------------
xbias  VDD 0 IREF RSTN NB1 NB2 VBL1 VBL2 VBC1 VBC2 ibacs_bias
xr1    VDD 0 INP INN CK RSTN V1P V1N VBL1 VBC1 NB1 GC GL CKB CKP ibacs_r1
vgc    GC     VBC1   {kboost*vdd}
xr2    VDD 0 V1P V1N O0P O0N O1P O1N O2P O2N O3P O3N G0 VBC2 VBC2 VBC2 VBL2 GOFF GOFF GOFF VBC2 NB2
+      0 0 0 0 VDD 0 0 0 0 VDD 0 0 0 0 VDD 0 0 0 0 VDD VDD 0 0 0 ibacs_r2
vg0    G0     VBC2   {kboost*vdd}
vgoff  GOFF   0      {vdd+0.1}
xl0    O0P O0N 0 ibacs_cload

.control
set wr_singlescale
set wr_vecnames
op
let xa_level = v(xa)
set xa_level = $&xa_level
ac lin 1 1meg 1meg
let track_gain = mag(v(v1p) - v(v1n))
let span = $xa_level / track_gain
let span_neg = -span
let span_step = span / 16
set span = $&span
set span_neg = $&span_neg
set span_step = $&span_step

*---- Rank-2 transfer at code 16 --------------------------------------------------------------
dc vd $span_neg $span $span_step
let x = v(v1p) - v(v1n)
let y = v(o0p) - v(o0n)
wrdata model_r2_code16.txt x y

*---- poles at zero input ----------------------------------------------------------------------
ac dec 40 10meg 100g
let h1 = mag(v(v1p) - v(v1n))
let h2 = mag((v(o0p) - v(o0n)) / (v(v1p) - v(v1n)))
let h1_3db = h1[0] / sqrt(2)
let h2_3db = h2[0] / sqrt(2)
meas ac f1_3db when h1=$&h1_3db fall=1
meas ac f2_3db when h2=$&h2_3db fall=1
let r1_tau_ps = 1e12 / (2*pi*f1_3db)
let r2_tau_ps = 1e12 / (2*pi*f2_3db)
print r1_tau_ps r2_tau_ps
.endc
.end
