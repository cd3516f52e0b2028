* logic_smoke -- ibacs_phase: one-hot enable sequence out of reset.
*
* CK 1 GHz (50 ps edges, 50 ohm source). RSTN held low, released at 3.25 ns
* (250 ps before a CK rise, clear of the flops' recovery window), asserted
* again at 12.7 ns, 200 ps after a CK rise (EN must clear at once, without a
* clock edge), released again 15 ps after the CK rise at 16.5 ns (a release
* close to an edge: both views must leave it to the next edge).
* EN0..EN3 loaded with 10 fF each.
*
* Prints one line per clock period:
*   phase_seq <k> <EN3 EN2 EN1 EN0>
* sampled at k ns + 0.45 ns, 50 ps before the CK rise at k ns + 0.5 ns, i.e.
* what the downstream retiming flop takes on that edge. Also measures, on the
* CK rise at 6.5 ns, CK (50 %) to EN (50 %) for a rising (EN1) and a falling
* (EN0) enable, and their 20-80 % edges.
*
* View: the include below is the co-simulation view (RTL in d_cosim); the
* gate-level view is build/logic/ibacs_phase_gates.sp with the same pins.
* benches/logic_smoke.sh runs the deck with both and compares them.
*
* Known difference between the views (not exercised here): the RTL view
* takes a release on any CK rise that comes after it, the gate view only if
* RSTN rises at least the recovery time of sg13g2_dfrbpq_1 before the edge.
* A one-off sweep of this deck (not kept as a bench: first release moved to
* -300 ... +10 ps of the 3.5 ns CK rise, 8 ns runs, gate view, schematic,
* tt, 1.2 V, 27 C) had the edge take it at -120 ps and earlier and miss it
* at -100 ps and later (Liberty typ recovery: about 0.12 ns at fast slews).
* This deck with the second release moved to -15 ps gave the first 0001 at
* k = 19 from the RTL view and at k = 20 from the gate view: inside that
* window the gate view starts the ring one period later; the sequence itself
* is the same.

.param vdd=1.2
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/ibacs_phase_cosim.sp

vdd vdd 0 {vdd}
vss vss 0 0

* CK: 50 % crossings at 0.5 ns + k ns (rise) and 1.0 ns + k ns (fall).
vck ck_s 0 pulse(0 {vdd} 0.475n 50p 50p 450p 1n)
rck ck_s ck 50

* RSTN: release 3.25 ns, assert 12.7 ns, release 16.515 ns
* (50 % crossing 15 ps after the CK rise at 16.5 ns).
vrst rst_s 0 pwl(0 0 3.225n 0 3.275n {vdd} 12.675n {vdd} 12.725n 0
+ 16.49n 0 16.54n {vdd})
rrst rst_s rstn 50

xdut vdd vss ck rstn en0 en1 en2 en3 ibacs_phase

cl0 en0 vss 10f
cl1 en1 vss 10f
cl2 en2 vss 10f
cl3 en3 vss 10f

.control
tran 5p 28n
meas tran ck2en_rise trig v(ck) val=0.6 rise=7 targ v(en1) val=0.6 rise=1
meas tran ck2en_fall trig v(ck) val=0.6 rise=7 targ v(en0) val=0.6 fall=1
meas tran en_rise_2080 trig v(en1) val=0.24 rise=1 targ v(en1) val=0.96 rise=1
meas tran en_fall_8020 trig v(en0) val=0.96 fall=1 targ v(en0) val=0.24 fall=1
linearize v(en0) v(en1) v(en2) v(en3) v(ck) v(rstn)
* vdd/2 (.control does not see .param values)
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
