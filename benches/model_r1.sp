*-------------------------------------------------------------------------------------------
* model_r1.sp               Rank-1 held transfer and hold feedthrough
*-------------------------------------------------------------------------------------------
* Rank-1 with its bias, loaded by Rank-2's input (held statically, gap cascode on). Reset,
* clock and the first input step follow the mismatch deck, so the servo is in the same state
* at the reads. Rank-1 tracks about 0.48 ns after each CK rise and holds as long after each
* fall (tt); a held level is read 150 ps before it re-enters track, the mean of two or four
* holds. The output to 47 ns is written for the Rank-2 run, which takes it as its input.
* The 4 ps step limit holds the stops' hold increment: with the default 20 ps the held
* levels scattered by 1 mV from hold to hold and the held gain read 1.5 % high.
.param vd1=0.1 vd2=0.2

*---- supplies and reset ---------------------------------------------------------------------
vdd    VDD    0      {vdd}
iref   VDD    IREF   50u
vrst   RSTN   0      pwl(0 0 5n 0 5.05n {vdd})

*---- clock: 53 cycles, then low ------------------------------------------------------------
vck    ck0    0      pulse(0 {vdd} 0.5n 40p 40p 460p 1n 53)
rck    ck0    CK     50

*---- input: four held levels, then a tone in hold -------------------------------------------
* +vd1 to 35 ns, -vd1 to 47 ns, +vd2 to 50 ns, -vd2 to 53 ns, then zero; from 54 ns a 480 MHz
* tone of 400 mVpp differential, in hold.
vlp    inp1   0      pwl(0 {1+vd1/2} 35n {1+vd1/2} 35.05n {1-vd1/2} 47n {1-vd1/2} 47.02n {1+vd2/2}
+                        50n {1+vd2/2} 50.02n {1-vd2/2} 53n {1-vd2/2} 53.02n 1)
vln    inn1   0      pwl(0 {1-vd1/2} 35n {1-vd1/2} 35.05n {1+vd1/2} 47n {1+vd1/2} 47.02n {1-vd2/2}
+                        50n {1-vd2/2} 50.02n {1+vd2/2} 53n {1+vd2/2} 53.02n 1)
vtp    inp0   inp1   sin(0  0.1 480meg 54n)
vtn    inn0   inn1   sin(0 -0.1 480meg 54n)
rsp    inp0   INP    25
rsn    inn0   INN    25

*---- Rank-1 with its bias and Rank-2's input --------------------------------------------------
xbias  VDD 0 IREF RSTN NB1 NB2 VBL1 VBL2 VBC1 VBC2 ibacs_bias
xr1    VDD 0 INP INN CK RSTN V1P V1N VBL1 VBC1 NB1 GC GL CKB CKP ibacs_r1
xr2    VDD 0 V1P V1N O0P O0N O1P O1N O2P O2N O3P O3N VBC2 VBC2 VBC2 VBC2 VBL2 VBL2 VBL2 VBL2 VDD NB2
+      0 0 0 0 VDD 0 0 0 0 VDD 0 0 0 0 VDD 0 0 0 0 VDD 0 0 0 0 ibacs_r2

.control
save v(v1p) v(v1n) v(inp) v(inn) v(gc)
tran 20p 60n 0 4p
set wr_singlescale
wrdata model_v1.txt v(v1p) v(v1n)
let vout = v(v1p) - v(v1n)
let vcm = 0.5*(v(v1p) + v(v1n))
meas tran gc_hi max v(gc) from=20n to=30n
meas tran gc_lo min v(gc) from=20n to=30n
let gc_mid = 0.5*(gc_hi + gc_lo)

*---- held levels ------------------------------------------------------------------------------
let td_a = vector(12)
compose td_a values 30n 31n 32n 33n 41n 42n 43n 44n 48.6n 49.6n 51.6n 52.6n
let held = vector(12)
let cm = vector(12)
let i = 0
while i < 12
  let from = td_a[i]
  meas tran t_track when v(gc)=$&gc_mid rise=1 td=$&from
  let read = t_track - 150p
  meas tran y_read find vout at=$&read
  meas tran c_read find vcm at=$&read
  let held[i] = y_read
  let cm[i] = c_read
  let i = i + 1
end
let y_p1 = mean(held[0,3])
let y_m1 = mean(held[4,7])
let y_p2 = mean(held[8,9])
let y_m2 = mean(held[10,11])
let r1_cm_v = mean(cm[0,7])
print y_p1 y_m1 y_p2 y_m2 r1_cm_v

*---- hold feedthrough ---------------------------------------------------------------------------
let vin = v(inp) - v(inn)
meas tran out_pp pp vout from=55n to=60n
meas tran in_pp pp vin from=55n to=60n
let r1_feedthrough = out_pp / in_pp
print r1_feedthrough
.endc
.end
