*-------------------------------------------------------------------------------------------
* logic_smoke.sp            Phase ring's enable sequence out of reset
*-------------------------------------------------------------------------------------------

*---- kit and phase logic ------------------------------------------------------------------
* logic_smoke.sh runs this deck twice, replacing the cosim include with the gate view
* (build/logic/ibacs_phase_gates.sp, same pins), and compares the two.
.param vdd=1.2
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/ibacs_phase_cosim.sp

*---- supply -------------------------------------------------------------------------------
vdd   vdd    0     {vdd}
vss   vss    0     0

*---- clock, 1 GHz, 50 ps edges, 50 ohm ----------------------------------------------------
* 50 % crossings at 0.5 ns + k ns (rise) and 1.0 ns + k ns (fall)
vck   ck_s   0     pulse(0 {vdd} 0.475n 50p 50p 450p 1n)
rck   ck_s   ck    50

*---- reset --------------------------------------------------------------------------------
* Released at 3.25 ns, 250 ps before a CK rise, clear of the flops' recovery window.
* Asserted at 12.7 ns, 200 ps after a CK rise: EN must clear at once, with no clock edge.
* Released at 16.515 ns, 15 ps after a CK rise: both views must leave it to the next edge.
* Near an edge the views differ. The RTL takes a release on any later CK rise, the gate view
* only if RSTN rises at least sg13g2_dfrbpq_1's recovery time before it. A one-off sweep of
* the first release from -300 to +10 ps about the 3.5 ns rise (8 ns runs, gate view,
* schematic, tt, 1.2 V, 27 C) had the edge take it at -120 ps and earlier and miss it from
* -100 ps (Liberty typical recovery about 0.12 ns at fast slews). With the second release at
* -15 ps the gate view starts the ring one period later (first 0001 at k = 20, RTL view 19),
* with the same sequence.
vrst rst_s 0 pwl(0 0 3.225n 0 3.275n {vdd} 12.675n {vdd} 12.725n 0
+ 16.49n 0 16.54n {vdd})
rrst  rst_s  rstn  50

*---- phase logic and enable loads ---------------------------------------------------------
xdut  vdd vss ck rstn en0 en1 en2 en3 ibacs_phase
cl0   en0    vss   10f
cl1   en1    vss   10f
cl2   en2    vss   10f
cl3   en3    vss   10f

.control
tran 5p 28n

*---- CK (50 %) to EN (50 %) on the 6.5 ns rise, EN1 rising and EN0 falling ----------------
meas tran ck2en_rise trig v(ck) val=0.6 rise=7 targ v(en1) val=0.6 rise=1
meas tran ck2en_fall trig v(ck) val=0.6 rise=7 targ v(en0) val=0.6 fall=1
meas tran en_rise_2080 trig v(en1) val=0.24 rise=1 targ v(en1) val=0.96 rise=1
meas tran en_fall_8020 trig v(en0) val=0.96 fall=1 targ v(en0) val=0.24 fall=1

*---- phase_seq k EN3..EN0, 50 ps before each CK rise --------------------------------------
* what the downstream retiming flop takes on that edge
linearize v(en0) v(en1) v(en2) v(en3) v(ck) v(rstn)
* vdd/2: .control does not see .param values
let vth = 0.6
let k = 1
while k < 28
  let i = floor((k*1n + 0.45n)/5p + 0.5)
  let b0 = v(en0)[i] gt vth
  let b1 = v(en1)[i] gt vth
  let b2 = v(en2)[i] gt vth
  let b3 = v(en3)[i] gt vth
  echo "phase_seq $&k $&b3$&b2$&b1$&b0"
  let k = k + 1
end
.endc
.end
