*-------------------------------------------------------------------------------------------
* r2_hd3.sp                 Rank-2 static third harmonic, branch 0 tracking
*-------------------------------------------------------------------------------------------

*---- levels -------------------------------------------------------------------------------
* vcm at Rank-1's output common mode; kboost the boost ratio seen in the tt record run
.param vcm={vdd-0.13} amp=0.2 kboost=0.87

*---- supplies and stimulus ----------------------------------------------------------------
* TH steps one period of a 400 mVpp differential sine through the DC transfer, 64 points.
vdd    VDD   0     {vdd}
iref   VDD   IREF  50u
vhi    VHI   0     {vdd}
vth    TH    0     0
bip    VIP   0     v = {vcm} + {amp/2}*sin(v(TH))
bin    VIN   0     v = {vcm} - {amp/2}*sin(v(TH))
vgon   G0    VBC2  {kboost*vdd}  $ G0 at its boosted on-level
vgoff  GOFF  0     {vdd+0.3}     $ other loads off

*---- Rank-2, branch 0 open ----------------------------------------------------------------
* GL0 at VBL2 from the running servo; the other branches and the gap off.
xbias  VDD 0 IREF VHI NB1 NB2 VBL1 VBL2 VBC1 VBC2 ibacs_bias
xr2    VDD 0 VIP VIN O0P O0N O1P O1N O2P O2N O3P O3N G0 VBC2 VBC2 VBC2 VBL2 GOFF GOFF GOFF
+      VBC2 NB2 0 0 0 0 VHI 0 0 0 0 VHI 0 0 0 0 VHI 0 0 0 0 VHI VHI 0 0 0 ibacs_r2

*---- HD3: third sine term against the first -----------------------------------------------
.control
dc vth 0 6.2733 0.098175
let th = v(th)
let y = v(o0p) - v(o0n)
let a1 = 2*mean(y*sin(th))
let a3 = 2*mean(y*sin(3*th))
let gain_dc = a1 / 0.2
let hd3_dbc = 20*log10(abs(a3)/abs(a1))
* operating levels
let cm_v = mean(0.5*(v(o0p) + v(o0n)))
let vbl2_v = mean(v(vbl2))
let vbc2_v = mean(v(vbc2))
let tail_v = mean(v(xr2.taila))
let pair_vds_v = mean(v(xr2.d1) - v(xr2.taila))
print gain_dc hd3_dbc cm_v vbl2_v vbc2_v tail_v pair_vds_v
.endc
.end
