# Design failures

A note is kept for each design failure, with its symptom, cause and fix and the run that shows
it. Figures are from the schematic at tt unless a note says otherwise.

## F1 Boosted driver lost its boost to its own restore switch (ibacs_boost)
- Seen: standalone boost run at tt, 25 fF load, VREST = 0.3 V. The boosted level reached only
  1.18 V (k = 0.73), and the restored level undershot to 0.19 V, then crept back over the cycle.
- Cause: the restore gate RS was switched by a copy of the cap driver that was no faster than
  the driver itself. The restore switch was still on while the bottom plate rose, so OUT's
  charge leaked into VREST, and on the fall the node landed below VREST.
- Fix: the drive decision X = NOR(CLK, !RSTN) feeds RS directly and reaches the cap through two
  more inverters, so RS turns off two stages before the plate rises and turns on only after it
  has fallen. The node now runs from 0.28 V to 1.34 V (k = 0.87).

## F2 Rank-1 third harmonic at -28 to -35 dBc (ibacs_r1 first sizing)
- Seen: DC transfer of the Rank-1 stack (pair 8u/0.13u, loads 8u/0.13u) over load gate levels
  0..0.4 V, with the HD3 of a 400 mVpp tone computed from it. HD3 was -28 to -35 dBc, against a
  -50 dBc budget a rank (design review R7).
- Cause: a wide pair at 0.2 mA runs near moderate inversion (small Vov), so it compresses at
  200 mV peak, and the triode load's expansion was too weak to cancel it.
- Fix: pair 2u/0.13u (larger Vov) with loads 3u/0.13u. The load's expansion cancels the pair's
  compression near one load overdrive (VBL1 about 0.12 V), where the gain is 0.82..0.90 and HD3
  -55 to -58 dBc in the same DC computation. The servo target became a gain of 0.85
  (R_t/R_s = 8.5k/10k), so the ranks sit at that point. Rank-2 uses the same densities.

## F3 Servo error amplifier starved of headroom (ibacs_servo)
- Seen: servo with the replica's outputs forced. The amplifier's gain was about 5, and the loop
  balanced 16 % away from the target gain.
- Cause: the differential-difference pairs take the replica's outputs, near VDD - 0.13 V. With
  a PMOS mirror load their drains sat 0.04 V above their sources (triode).
- Fix: long, narrow pair devices (Vgs about 0.75 V), a wide mirror (low Vsg), and a second stage
  whose PMOS runs at the mirror's current density, so the amplifier rests at balance with no
  systematic offset. The replica step was raised to the full-scale 200 mV, which halves the
  offset's weight.

## F4 Servo output stage in triode at VBL (ibacs_servo)
- Seen: loop bench, DC loop gain 20 dB.
- Cause: VBL rests near 0.13 V, where the second stage's NMOS sink has no saturation margin.
- Fix: the second stage works near 0.7 V and an NMOS source follower drives VBL. The follower
  also gives VBL a low impedance for the charge that the loads' restore switches return each
  cycle. Loop gain 30 dB, phase margin 76 deg, crossover 24 MHz (loop bench, tt, schematic).

## F5 Servo second stable state (ibacs_servo, second review of the plan, case 1)
- Seen: the .op of the loop and noise benches settled with VBL1 = 0.53 V and the replica's
  outputs near 0.1 V.
- Cause: the replica's output step rises with VBL to a peak (loads near saturation, VBL about
  0.35 V) and collapses above about 0.43 V (loads near off). The amplifier reads the collapse as
  low gain and holds VBL up.
- Fix: RSTN low pulls VBL near VSS, so every start is on the rising side. A guard PMOS gated by
  the replica's low output also pulls the amplifier's output toward low gain whenever that
  output falls far below its normal level. With VBL forced from 0 to 1 V the loop now always
  drives VBL down above the target (forced-FB sweep at tt). The stress bench fails unless both
  servos settle on target after a VDD-first and an IREF-first power-up.

## F6 Servo slow out of reset (ibacs_servo)
- Seen: Rank-1 with the bias, VBL1 took about 40 ns to settle after reset.
- Cause: in reset the Miller integrator node W was pulled to VSS, and after release it had to
  integrate up to the follower's threshold before VBL moved.
- Fix: in reset W is parked on a diode of the follower's size. The error amplifier runs at
  100 uA a tail, with a Miller capacitor of 0.19 pF, a 3 kohm nulling resistor and a VBL
  capacitor of 0.3 pF. VBL settles within about 25 ns of release at tt (with an overshoot to
  0.26 V, below the 0.43 V collapse).

## F7 Rank-1's held gain below its servo's target (ibacs_r1, open)
- Seen: Rank-1 with bias at tt, tracked gain about 0.9, held gain 0.68..0.76, replica 0.85.
- Cause: when the triode loads turn off, their channel charge, which depends on the output
  voltage, is shared onto the held node (Design Techniques for 50GS/s ADC, Section V.A). This
  is a linear gain error outside the servo's loop.
- Status: the error is linear, so it costs gain, not SFDR, and the branch trim and the chain
  gain absorb it at 27 C. Its move over supply and temperature is what the drift bench
  measures.

## F8 Windows closed after Rank-1 re-entered track (ibacs_r2_drv first sizing)
- Seen: the driver's own bench (benches/r2drv_tb.sp, with a Rank-1 on the same CK) at tt. The
  close-to-track margin at the gates was negative in the first sizing.
- Cause: too many stages and weak devices between the CK rise and the boosts' inputs.
- Fix: the closing edge takes three stages to the boost input (blank gate, window NAND pulling
  down to a driven flop node, final stage) and six to the gates, against Rank-1's eight. The
  margin is 81 ps at tt and 45 ps at ff_cold, 1.32 V (that bench).

## F9 Gap hand-off differed between branches (ibacs_r2_drv)
- Seen: in the same bench the gap cascode took the tail at a different time for each branch,
  spread over 27 ps.
- Cause: the first gap logic took its closing edge from each branch's own window signal.
- Fix: GD's closing edge comes from the blank delayed by three inverters, common to all branches.

## F10 Floating middle nodes pumped beyond the supply (ibacs_r2_drv)
- Seen: in the same bench, internal nodes of series stacks reached 1.44 V and -0.22 V.
- Cause: the middle nodes of clocked series stacks were left floating and coupled by the clock.
- Fix: static master-slave flops of transmission gates with gated keepers, and no floating
  stacks.

## F11 Blank of 2 x tcq too long at the slow corner (ibacs_r2_drv)
- Seen: the same bench at ss, 1.08 V. With a blank of twice the flop's tcq, a window did not
  open before the next close.
- Cause: the blank's inverter line and the flop slow together, and the window is one period
  less the blank.
- Fix: blank about 1.6 x tcq (263 ps at tt, 415 ps at ss_hot).

## F12 Servos rested 8 % above their target gain (ibacs_servo)
- Seen: bench stress at tt, power-up check. Both servos settled with the replica's step 1.08 x
  the reference step (the check allows 3 %), and a static .op of the bias block gave the same.
- Cause: the amplifier's two input pairs sat at different common modes (replica outputs near
  1.04 V, reference taps near 0.86 V), so body effect gave them different gm. Under the PMOS
  mirror both ran near triode (saturation margin X - VCM + Vth about 0.05 V), so the
  amplifier's gain was about 2 and its rest point mattered.
- Fix: the reference step is nested inside the input step in one rppd string
  (N1 -Rp- R1 -Rt- R2 -Rq- N2, target Rt / (Rp + Rt + Rq) = 0.85), so both pairs sit near
  VDD - 0.15 V on one current. The mirror is 80u/0.5u, near weak inversion, which lifts X to
  about 0.73 V, and the second stage keeps the mirror's current density. Static error 0.5 % at
  tt (.op of the bias block), loop phase margin 75 deg and crossover 38 MHz (loop bench, tt).

## F13 Rank-2 branches turn their cascodes off well before their loads (ibacs_r2_drv, open)
- Seen: benches mismatch and drift at tt. From the cascode gate's mid-level fall to the load
  gate's mid-level rise is 11 ps on every branch (the driver's own bench, which times both
  edges at their own switching points, gives 0.7 ps). The chain's held gain is 0.41 against
  about 0.8 from the two ranks' tracked gains.
- Cause: the cascode stops conducting near the top of its gate's fall (its source sits near
  0.8 V, so it is off below about 1.25 V), while the PMOS load stops near the middle of its
  gate's rise. Between the two the held node relaxes toward VDD with tau2 (about 60 ps), a gain
  loss of dt/tau2 (review R4) that moves with supply, temperature and device mismatch.
- Next: align the two turn-off instants, not the mid-level crossings (delay the cascode's
  off-edge in the shared final stage by its share of the swing), and hold that over corners.

## F14 Device stress above 1.32 V at tt (stress bench, open)
- Seen: bench stress at tt, 1.2 V. The worst were 1.59 V |Vds| inside a kit flip-flop of the
  synthesised phase logic (sg13g2_dfrbpq_1, an inner node of its latch), 1.44 V |Vds| across
  the series PMOS of the fast NOR in Rank-1's cascode driver, and a few nodes of ibacs_r2_drv
  near 1.4 V.
- Cause: fast edges couple into small internal nodes of series stacks and latches (in the
  schematic, with no wiring on those nodes) and push them past the rails for some picoseconds.
- Next: bound the overshoot in ibacs_boost and ibacs_r2_drv (stack order, a little node
  capacitance, slower edges where the timing allows). For the logic, a flop whose inner nodes
  stay within the rails, or a slower clock edge into it.

## L1 Buried-layer width errors at the well taps (layout, NBL.a)
- Seen: DRC of the first drawing, 12 NBL.a errors at the ntap1 cells of the PMOS rows.
- Cause: the deck derives a buried layer 1 um inside every wide NWell. With the row's well only
  0.3 um beyond the tap, the tap's own nBuLay and the derived one left slivers under 1 um.
- Fix: each PMOS row's NWell reaches 1.3 um beyond the row and its taps.

## L2 Implant and minimum-area errors (layout, pSD.b, M1.d, M2.d, M3.d)
- Seen: DRC gave 24 pSD.b errors between PMOS neighbours and 8 M1.d on the 0.3 um fingers.
  After the split contacts, M2.d appeared where the cascode's gate stubs met tracks.
- Cause: 0.24 um between pSD edges at 0.6 um active spacing, 0.16 um strips too small for a via
  pad, and a lower channel in the cascode row sized for its gate nets only, not its sources.
- Fix: 0.7 um between PMOS actives, 0.26 x 0.36 um Metal1 pads at every via, tracks at least
  0.6 um long, and channel height counted from every net that leaves downwards.

## L3 Extracted hold feedthrough -34 dB at tt (layout, r1_hold)
- Seen: r1_hold on the first drawing, extracted, gave -34.0 dB at tt (schematic -76.1 dB).
- Cause: the cascode's drain and source Metal1 faced each other over the whole finger (VON to
  D1 0.69 fF, while D1 swings with the input in hold), and the output tracks and spines ran
  beside each other and beside VDD across the block.
- Fix: drain contacts on the top 40 % of each cascode finger and source contacts on the bottom
  40 %, the sources leaving downwards, with D1, D2, VON and VOP on short mirrored spines beside
  the core. VON to D1 fell to 0.064 fF.

## L4 Boosted levels lost to wiring, clock 1 ns late (layout, r1_hold)
- Seen: after L3, -41.5 dB at tt. In hold GD reached 1.15 V (schematic 1.47 V), CKP fell 1 ns
  after CK, and the wiring came to 630 fF in all.
- Cause: every net that spanned rows ran to one bank of spines beyond the widest row, so the
  clock chain and the drivers' inner nodes carried tens of fF each. The restore gate RS fell
  only after the bottom plate had risen, and the boost charge leaked through the restore
  switch (the race of F1).
- Fix: each spine sits over the middle of its own terminals, each coupling capacitor beside its
  own driver's rows, and the drivers directly above the core. The wiring came to 233 fF, and
  the feedthrough to -51.2 dB at tt.

## F15 Rank-1's two stops still apart over the corners (ibacs_r1, open)
- Seen: Rank-1 with its bias and Rank-2's input as load, +100 mV DC input, hold stretched to
  2 ns, schematic, five corners. Held over tracked gain was 1.17 (tt), 1.01 (ss_cold), 1.17
  (ss_hot), 1.18 (ff_cold) and 1.25 (ff_hot), and the load's conductance reached 10 % 29 to
  37 ps before the cascode current did (first cut: 0.61 at tt, 1.07 at ff_hot).
- Cause: the held value is set when the load leaves triode, early in its gate's rise from
  VBL1, while the current is steered where the rising GL crosses the falling GC. VBL1 moves
  from 0.15 V (ss_cold) to 0.53 V (ff_hot), so the fraction of GL's swing between the two
  events moves with the corner. The ratio moves about 4 % for each ps between the stops.
- Attempt 1: dummy gates tied to VDD and the dummy driver removed. GC's on-level must then
  clear VDD by 0.25 V, which the restore switch cannot reach at ss_cold (GC 1.16 V). The
  dummies conducted in track (gain 0.46 at ss_cold), and the ratio was 0.62 at tt.
- Attempt 2: dummy gates on GL, so one edge turns the loads off and takes the current. The
  ratio's spread narrowed to 1.01..1.25, and the stops stayed about 30 ps apart.
- Attempt 3: only GL's driver enlarged for the doubled loads. Its edge lagged GC's by 6 to
  56 ps over the corners (ratio 0.36..0.80), so both drivers were made alike and GC was given
  GL's gate load (XCgm).
- Attempt 4: timing by the final stage (load on CKB, a weaker pass gate) and by a weaker GL
  driver. Each shifts every corner together (about 11 % a fF of CKB load at tt), and none
  narrows the spread. Not adopted.
- Kept: dummies on GL, load-matched GC, and 55 fF hold capacitors a side, which halve the
  ratio's sensitivity to the skew. The row gain_drift stays open with this analysis.

## F16 VBC1 out of the restore switch's reach at ss_cold (ibacs_bias)
- Seen: Rank-1 at ss_cold, 1.08 V. GC swung 0.17 to 1.17 V instead of VBC1 to VBC1 + k VDD.
- Cause: the diode made VBC1 0.44 V at ss_cold, which left the restore switch (gate at VDD)
  0.64 V of Vgs, near its threshold.
- Fix: VBC1 from 20 uA into a kit rppd (0.33 to 0.35 V over the corners). GC's on-level is
  1.32 to 1.50 V, and the pair's drain sits at 0.48 V in track at ss_cold.

## F17 Junction areas of square metres in the parameterised driver (ibacs_boost)
- Seen: every boosted driver was dead after ibacs_boost took its width as a parameter.
- Cause: ad and as were written {0.19*wdrive}, a length times a number, so the junctions
  were square metres in size.
- Fix: {0.19e-6*wdrive}.

## F18 Servo phase margin 33 deg with the new Rank-1 replica (ibacs_servo)
- Seen: loop bench at ff_cold, 32.7 deg for Rank-1's servo (crossover 160 MHz) once its
  replica pair grew to 0.75 um for HD3. The first cut already had 57 deg at ff_cold.
- Cause: the replica's gain moves faster with VBL, so the loop's crossover rose past the
  follower's pole (gm of the follower over about 0.35 pF on VBL).
- Fix: the follower's sink doubled to 80 uA, the nulling resistor rose from 3 to 7 kohm, and
  the Miller capacitor became an instance parameter, 0.3 pF for Rank-1 and 0.25 pF for
  Rank-2. Phase margin 71 deg or more for both loops at every corner (loop bench).

## F19 Rank-2's gap cascode took the current before the load turned off (ibacs_r2_drv)
- Seen: Rank-2 alone with its driver, bias and logic (bench rank2) at tt. Held over tracked was
  0.88, with the cascode current falling to 10 % 22 ps before the load's conductance.
- Cause: GD came from a separate VBC2-to-VDD stage that rose about 30 ps ahead of GLk.
- Attempt 1: GD from a fifth window stage ("any window open", built as the branch stages) and
  boosted like Gk, so GD rises with GLk from one final-stage edge. With the first pass gate the
  held ratio was 0.91. Inside ibacs_boost a rising CLK pulls X down through one NMOS and a
  falling CLK up through two series PMOS, so Gk falls about 10 ps before GD rises.
- Attempt 2: pass gate 0.3/0.5 um. The load stopped 11 ps before the current, and the ratio
  rose to 1.32.
- Attempt 3: two boosts on each Gk, to average their mismatch. The stop moved 16 ps (ratio
  1.19). Not adopted without a spread run.
- Fix: pass gate 0.4/0.85 um, tuned at the corner extremes, for a held over tracked ratio of
  0.958 to 1.064 at the five corners (bench rank2). reltol 1e-3 moves the branch gains 0.43 %
  against 1e-4.

## F20 Rank-2's third harmonic null moves with the corner (ibacs_r2)
- Seen: DC transfer of branch 0 (bench r2_hd3). Wider loads alone (6.5u/0.2u) gave -31.3 dBc
  at ss_cold and -37.7 dBc at ss_hot.
- Cause: a lower load overdrive expands more, and at ss_cold the tail sits at 0.12 V, so the
  pair's compression no longer cancels it.
- Fix so far: pair and loads sized together (6.5 um pair, 8.5u/0.2u loads), for -43.3 to
  -44.6 dBc at every corner (-68.9 at ss_hot), short of the -50 dBc budget.
- Chain taken apart (64-sample copies of record at tt, each node read on its own, before F26
  and F28). The input network gave -84 dBc at Rank-1's hold edge, Rank-2's held transfer at
  its real input -48.5 dBc, and Rank-1 in track -42.7 dBc (gain 0.46). Rank-1's hold
  increment, the output's move between the load's stop and the current's, was 34 mV with
  -30 dBc of its own. Rank-1 held gave -37.3 dBc and the chain -35.0 dBc, the terms in phase.
  With Rank-1's schematic in place of its extraction the chain gave -40.8 dBc, because the
  drawn load gate sat 60 to 80 mV under VBL1 in track (F28).
- Attempt 1: Rank-2's pair degenerated alone (rppd 199 ohm a side on split tails) gave -30.2
  to -37.4 dBc, worse. The pair no longer compressed enough to cancel the loads' expansion.
- Attempt 2 (kept): a degenerated pair (251 ohm a side, split tails, trim units at the
  midpoint) and a 134 ohm rppd in series with each load pair, loads 7u/0.2u, with the servo's
  replica alike (parameters wdeg, ldeg, wfix, lfix). r2_hd3 gave -60.4 / -50.0 / -61.2 /
  -58.1 / -45.8 dBc (tt, ss_cold, ss_hot, ff_cold, ff_hot), and at ff_hot the pair is in
  triode under VBC2's cascode level. The record's sfdr was 37.1 / 38.8 / 39.8 / 36.5 /
  39.7 dBc, so Rank-1 sets the chain.
- Attempt 3: Rank-1's hold capacitors doubled. The hold increment fell from 34 to 21 mV and the
  chain gave -36.8 dBc, so its HD3 does not fall with 1/C. Not kept.
- Attempt 4: Rank-1's load edge delayed (pass gate at a quarter). The current stops first and
  the held gain falls to 0.14. Not kept.
- Attempt 5: Rank-1 degenerated as Rank-2 (schematic only). The chain gave -43.3 dBc against
  -40.8 undegenerated, with DC -49.1 dBc at ss_cold and a 65 mV lower output common mode. Not
  drawn.
- Closed with F31: Rank-1 degenerated, its drivers resized and redrawn. The record's sfdr is
  met at every corner (45.48 dBc at ss_cold the least, commit 005afde); Rank-1's held transfer
  at 1.08 V is still over the -50 dBc budget (row held_hd3).

## F21 Branch spread set by the boosted drivers' timing mismatch (ibacs_boost, open)
- Seen: bench rank2 at tt with one group of devices mismatched at a time (one to three seeds
  each). The boost devices gave 5.8 %, the driver's own devices 1.3 %, the loads 0.62 %
  (1.94 % at L = 0.13 um) and the trim DACs 0.5 %. The whole chain, two seeds, gave 6.2 %
  against the 1.5 % row.
- Cause: a branch's Gk and GLk come from separate boosts whose small NOR and predriver
  devices mismatch by about 4 ps rms, at 1.4 to 1.5 % of gain a ps.
- Attribution of the drivers' timing (drive-only deck, Rank-2's driver with fixed VBL2 and
  VBC2, spread of Gk's mid-fall less GLk's mid-rise, 4 seeds a group, scaled by 1.45 % a ps).
  All boost devices give 3.10 ps (4.5 %), the NOR and reset inverter 4.61 ps, the cap driver
  1.56 ps, the predriver 1.34 ps, the driver's own devices 1.00 ps, and the restore gate and
  switch 0.45 ps.
- Attempt 1: the Rank-2 boosts' NOR, reset inverter and predriver at four times the width gave
  1.95 ps (2.8 %), but Rank-2's held gain fell 11 % at tt (0.878 to 0.778) and its supply rose
  0.5 mW (bench rank2). Taken back.
- Attempt 2: the cap driver twice as wide gave 2.09 ps, and the front end at eight times
  1.76 ps. Returns diminish past the NOR.
- Attempt 3: one shared close edge for every branch (each branch adds one gate of its own) gave
  1.05 ps (1.5 % from the boosts alone), but the tracked gain fell to 0.70 against 0.85, with a
  2.5 to 3 % systematic branch spread whose cause was not found. Not kept, though it is the
  most promising route for the row.

## F22 Drawn wiring slowed Rank-1's clock path by 300 ps (ibacs_r1, extracted)
- Seen: record at tt with the extracted Rank-1. Rank-1 entered hold about 650 ps after the CK
  fall (380 ps on the schematic), so Rank-2's windows closed with no time on the held sample
  and the record's close-to-track check failed.
- Cause: 8 to 14 fF of drawn wiring on each node of the clock buffer's minimum inverters and of
  the drivers' NOR and predriver, sized for the first cut's 150 fF drivers.
- Fix: the clock buffer at twice its widths, and the drivers' NOR and predriver scaled with
  their output stage (wdrive). CK to CKB is 244 ps extracted (was 360 ps). At ss the latency
  from the CK fall to Rank-1's hold start is still about 680 ps, so Rank-2 has about 270 ps on
  the held sample there (0.5 ns budgeted). The record meets its function row at every corner.

## F23 Record's post stopped at ss (ibacs.record)
- Seen: no record figures at ss_cold and ss_hot, first in the first cut's CI run (the last
  window's PH3 fall lay past the end) and then with the extracted Rank-1 (close-to-track
  margin -770 ps at both ss corners).
- Cause: the margin found a window's sample from the PHk fall and the CK fall before it, and
  took the first Rank-1 track start after that CK fall. Rank-1's latency from CK to its hold
  start is about 680 ps at ss with the drawn wiring, more than half a period, so that track
  start ended the previous sample's hold.
- Fix: the margin runs from the window's close to the first Rank-1 track start after the last
  Rank-1 hold start before the close, both taken from Rank-1's own gates. It is negative when
  the close falls in track. tests/test_record.py covers a latency past half a period, a close
  in track at that latency, and a run ending before the last PHk fall. The same waveforms then
  give 230 and 226 ps at ss_cold and ss_hot.

## F24 Overstress in the boosted driver's NOR stacks (ibacs_boost, open)
- Seen: a device scan of Rank-1 alone found 1.44 V at tt and 1.58 V at ff_cold across the
  series PMOS of the drive decision's NOR, and at ff_cold also 1.58 V in the restore gate's NOR
  and 1.55 V on the restore gate.
- Cause: the middle node of a series PMOS pair floats while reset holds one device off with
  the clock running, and each clock edge pushes it past the rail.
- Attempts: the stack order swapped, a bleed device on the middle node, and a slower reset
  inverter. None cured it, and the first order was kept.
- Mechanism, from the waveforms: in reset with the clock running the NOR's reset device is held
  off and X1 floats, so each CLK rise couples into it through XMx3's gate (1.574 V at
  ff_cold). The restore gate's R1 floats while X is high, and D's rise kicks it (1.567 V).
  Rank-2's blank node BL2 floats in reset, and CKD's fall pulls it under VSS (XMb6 1.653 V).
- Fix (kept): the reset device on the VDD side with X1 clamped to VSS in reset (XMx5), and R1
  clamped to VREST while X is high (XMr5). BL2 is clamped to VSS in reset, BLB's reset
  pull-down is 2 um, CKD's inverter twice as wide (the clamp had pulled CKD under VSS at reset
  entry), and the reset inverter's NMOS 1 um. Whole-circuit stress, the IP's own worst, went
  from 1.508 to 1.495 V at ff_cold and from 1.53 to 1.501 V at ff_hot, with 1.381 V at tt and
  1.261 V at ss_cold.
- Left: no node floats. Rank-1's clock pass gate drives CKP about 0.18 V past the rails at ff,
  which the boost's clock device sees, and Miller bumps of 0.1 to 0.15 V remain on nodes held
  by small devices (538 of the IP's 688 devices pass 1.32 V at ff_cold, where the limit equals
  VDD). Also tried were the first stack order with X1 clamped to VDD (Rank-2's held over
  tracked 1.128 at ff_cold) and the restore gate restacked with a D-gated clamp (R1 1.51 V).
  The row stays open, and the kit flops' 1.72 V stays in it.

## F25 Crossed corners (make crossed, not in CI)
- Run: `make crossed`, the blocks' short benches (loop, hold, bw, and mismatch with no
  mismatch) at eight crossings of the specification's ranges. These are ss at 1.32 V (cold and
  hot), ff at 1.08 V (cold and hot), ss at 1.08 V and 105 C with bcs passives, ff at 1.32 V and
  -40 C with wcs passives, and sf and fs at 1.2 V and 27 C. Rank-1 is extracted and the rest
  schematic, with the whole-circuit decks at reltol 1e-3.
- Held: bandwidth 2.16 GHz (ss, bcs passives) to 3.98 GHz, hold feedthrough -62.2 to -63.8 dB
  with the load's gate 43 to 207 mV above VDD, both servos' margins 74 deg or more outside the
  ff crossing with wcs passives, and chain gain 0.447 to 0.534 with branch deviations under
  0.6 % (no mismatch).
- Failed 1: at ff, 1.32 V, -40 C with wcs passives the servos have 25.8 deg (Rank-1) and
  51.2 deg (Rank-2) of phase margin, against 71 and 79 deg at the locked ff_cold. The nulling
  resistor and the Miller capacitor are both at their high extreme while the devices are fast,
  so the compensating zero falls below the crossover and the loop crosses past the follower's
  pole. The remedy proposed was a nulling resistor that tracks the follower (an NMOS in triode
  from the follower's bias) in place of the rppd.
- Failed 2: the hold bench finds no operating point at ss, 1.32 V, -40 C (gmin and source
  stepping fail, then "timestep too small"), while the other benches there run.
- Fixes: failure 2 was the bench's floating trim node (F26). For failure 1 a nulling resistor
  that tracks the follower was tried and not kept. An NMOS in triode could not be biased (its
  node sits 0.19 to 0.30 V under VDD), a PMOS in triode gave 22 to 46 deg at ss_cold, and no
  resistor alone passed about 65 deg at the crossing. Kept were the nulling resistor cut from
  7 to 3.4 kohm, the Miller capacitor 1.7 times larger, the follower 8 um on a 120 uA sink, and
  the amplifier's pairs at 6 um (their tails stay saturated at ss_hot).
- Rerun after the fixes (`make crossed`, the same eight crossings, F26 to F28 in): every bench
  runs at every crossing. Phase margin 73.8 deg (ff_cold_lv) to 85.6 deg, bandwidth 2.11 GHz
  (ss_passives_bcs) to 2.96 GHz, hold feedthrough -61.6 to -59.4 dB with the load's gate 39 mV
  (ss_passives_bcs) to 347 mV above VDD, and chain gain with no mismatch 0.425
  (ss_passives_bcs) to 0.717 (sf), with branch deviations of 0.65 % or less (reltol 1e-3
  scatter). Nothing fails there.
- Rerun on the tree with the 4 ps step limit and bw's reads from GC (F30), commit ac840ac
  (`make crossed`): every bench runs at every crossing. Phase margin 73.8 deg (ff_cold_lv) to
  83.7 deg, bandwidth 2.18 GHz (ss_passives_bcs) to 2.96 GHz, hold feedthrough -61.6 to
  -59.4 dB with the load's gate 39 mV (ss_passives_bcs) to 348 mV above VDD, and chain gain
  with no mismatch 0.573 (ss_cold_hv) to 0.725 (ff_hot_lv). Branch deviations are 0.23 % or
  less except at ss_hot_hv, 0.77 %. Nothing fails there.
- Rerun on the degenerated Rank-1 (F31 attempt 3), commit 066033f (`make crossed`): every bench
  runs at every crossing. Phase margin 70.0 deg (ff_cold_lv) to 87.2 deg, bandwidth 1.74 GHz
  (ss_hot_hv) to 2.47 GHz, hold feedthrough -56.6 (ff_hot_lv) to -58.9 dB, and chain gain with
  no mismatch 0.476 (ss_passives_bcs) to 0.556 (sf), branch deviations 0.81 % at ss_hot_hv and
  0.12 % or less elsewhere. The load's gate stands only 3.6 mV above VDD in hold at
  ss_passives_bcs (39 mV before), and the deck's least Vds of Rank-1's pair, read from 28 to
  47 ns over track and hold alike, is 22 mV there (47 and 68 mV at ff_cold_lv and ff_hot_lv);
  which phase sets it was not read. Nothing fails there.

## F26 Trim pins on a floating node in every whole-circuit bench (benches)
- Seen: bench drift at ss_cold had no operating point at its corner run, while record ran
  there. The same deck with the trim pins written as 0 and VDD converged.
- Cause: the benches wrote `{vdd}` (mismatch and drift `{t04}` and the like) in the trim pins'
  node places. ngspice substitutes the value and takes it as a node's name, so every "1" bit
  sat on one floating node named 1.2e+00, shared by the four branches (in mismatch and drift
  every bit floated, on two such nodes). The trim units' gates were set only by leakage and by
  coupling from each window.
- Fix: the pins tie to VDD and 0, and the mismatch deck (which drift reuses) drives them from
  twenty sources set by its parameters. Every whole-circuit figure before this fix is void.
  The chain gain at tt (mismatch deck, no mismatch) rose from 0.519 (bench drift, tt) to 0.567.

## F27 CI over its 200 CPU-minute aim (benches, open)
- Seen: the clean-clone CI run took 305 CPU-minutes (mismatch 136, record 75, drift 35, stress
  32) against the aim of 200.
- Cause: a whole-circuit run costs 3.9 s of CPU a simulated ns at reltol 1e-3 (9.4 s at 1e-4),
  and each spends 25 to 30 ns after the reset's release on the servos' settling. The cost is
  device evaluation over 353 PSP devices. The KLU solver gave the same time (mismatch deck, tt,
  10 ns, 40.8 against 41.5 s), and so did a 100 ps step limit (5827 accepted points in 47 ns,
  8.1 ps on average, set by the edges). trtol is held at 1 by the XSPICE logic.
- Attempt 1: reltol 1e-3 in the whole-circuit decks cut 469 to 305 CPU-minutes. It raises
  every branch's gain 3.6 % against 1e-4 and scatters the branches by 0.4 % (mismatch deck,
  tt, no mismatch, after F26), so the reltol aim is missed (signoff/pending, reltol).
- Attempt 2: the servos started at their static solution (the bias block's reset held
  released, the rest reset as before). VBL1's operating point is 0.325 V against 0.299 V once
  the loads' restore draws on it, and from 20 ns on it follows the cold start within 0.4 mV, so
  nothing is saved.
- Attempt 3: the mismatch timing compacted (reset 3 ns, reads past 22 and 27.5 ns, a 33 ns run,
  30 % less a seed). The branch gains rose with their read time, about 0.15 % a ns, with
  branch 0 reading 0.51 % under the mean at reltol 1e-4 and 0.50 % at 3e-4 against 0.09 % with
  the full timing. The cause is the servos' slow tail, not the tolerance. Not adopted.
- Now: 285 CPU-minutes (mismatch 112, record 72, drift 53, stress 30), 40 minutes on 8 cores
  and a longest run of 17.8 minutes (clean-clone CI run after F28). NB1's filter at 5 kohm
  brings VBL1 within 0.2 % of its final value 23 ns (tt) and 22 ns (ss_hot) after the reset's
  release (was 32 and 34 ns, whole circuit, before the common-mode retune). This lever for
  shorter settles is not yet taken in the benches.
- Since then: the model bench (13 to 16 CPU-minutes a corner) and the 4 ps step limit of F30
  (about 30 % more in mismatch, record and drift) took CI to 521 CPU-minutes (mismatch 202,
  record 113, model 79, drift 58, stress 38), 73 minutes on 8 cores and a longest run of 23.3
  minutes (clean-clone CI run on commit f274460).
- Attempt 4: the mismatch deck's -100 mV reads moved from the first PHk fall past 41 ns to the
  first past 37 ns (samples from 37.02 ns, 2 ns after the input step) and the run cut from 47 to
  43 ns, which is 19 % less CPU (266 s against 327 s alone at tt, no mismatch). Branches 0 and 1,
  read on the samples of 37.02 and 38.02 ns, gave 0.66407 and 0.66398 against 0.66586 and
  0.66585 with the full timing, while branches 2 and 3 (39.02 and 40.02 ns) read as before, so
  branch 0 stood 0.18 % under the mean. The chain keeps a memory of the input step for about
  4 ns, far longer than either rank's pole. Not adopted. reltol 3e-3 in place of 1e-3 saved 3 %
  (317 s) and moved every gain 0.07 %. Not adopted.

## F28 Drawn load gate 60 to 80 mV under VBL1 in track (ibacs_boost, extracted)
- Seen: Rank-1 extracted, DC input, tt (r1_hold deck with the gates saved). The load gate GL
  sat at 0.22 to 0.24 V through the track against VBL1 0.29 to 0.30 V, and with the schematic
  it sat at VBL1. The loads were then stronger than the servo's replica, so Rank-1 tracked at a
  gain of 0.46 instead of 0.61 and its expansion no longer cancelled the pair's compression
  (F20).
- Cause: the restore gate RS, with 1u and 0.6u devices and the drawn wiring, fell 48 ps after
  the cap driver D rose (the boost's charge leaked into VBL1 through the restore switch) and
  rose 230 ps into the track, so the switch was on for only about 200 ps of it. A restore
  switch four times wider made GL lower still (130 mV under), through the same race.
- Fix: RS's devices are instance parameters (wrsn, wrsp), and Rank-1's two drivers take 6u and
  2u. RS now falls 31 ps before D rises, and GL tracks VBL1 within 3 mV. Rank-1 was redrawn
  (SIGNOFF PASS). Bench drift at ff_cold went from 12.8 to 6.8 % and the record's sfdr at tt
  from 37.1 to 37.9 dBc (both before the servo's compensation change).
- Taken back for Rank-2: the same widths in Rank-2's schematic drivers moved its cascode-off to
  load-off skew at ss_cold from 17 to 43 ps and bench drift there from 15.6 to 25.1 %, so its
  drivers keep 1u and 0.6u.

## F29 Rank-2's cascodes turned off by their own undershoot at ss_cold (ibacs_boost, ibacs_bias, open)
- Seen: mismatch deck without mismatch, ss_cold, schematic, gates saved, with the restore widths
  1u and 0.6u in Rank-2's drivers. The branch cascode gate swung to 1.22 to 1.26 V when on and
  fell to 0.27 V, which is 0.19 V under VBC2 (0.457 V). It recovered only to 0.41 V in the
  3.4 ns before its next window. The gap cascode gate GD reached only 1.05 to 1.07 V when on,
  under VDD, and fell to 0.11 V. The pair's Vds was 0.21 V in a window and 0.10 V between
  windows, with dips to 50 mV at the hand-off.
- Cause: the race of F1 and F28 at the slow corner. RS falls after D rises, so part of the boost
  leaks into VBC2. The restore switch and RS's pull-down to VREST have only VDD - VBC2 = 0.62 V
  of gate drive, against a threshold raised by their source's 0.46 V, so the gate lands below
  VREST on every fall.
- Attempts, on the same deck and corner, changing Rank-2's five cascode drivers only:
  1. A restore switch three times wider gave an on-level of 0.94 to 1.10 V and an off dip to
     0.02 V. This is worse, because more of the boost leaks through the wider switch while RS
     is late.
  2. RS's pull-down by D three times wider gave an on-level of 1.19 to 1.24 V, no gain.
  3. RS's devices at Rank-1's widths (6u and 2u) gave a branch gate of 1.22 to 1.39 V on and
     0.38 to 0.44 V off, GD 1.18 to 1.29 V, and a pair Vds of 0.20 to 0.23 V between windows.
     Bench rank2 at ss_cold then showed each branch's current stopping 472 ps after its load and
     a held gain of 1.25 against 0.85. With its gate held at VBC2, the branch cascode no longer
     cuts off in hold. The undershoot had been turning it off.
- Consequence for the VBC2 replica (review F-I): a restore level that rises at ss, as the pair's
  Vds at ss_cold asks, keeps the branch cascodes on in hold, while their turn-off asks for a
  lower level at ss. One restore level cannot give both, so the cascode driver needs its off
  level and its on level set apart before a replica can set the on level. Not built. The diode
  stays, and none of the three attempts was kept.

## F30 Model's block gains 2.9 % above the whole circuit (bench model)
- Seen: the model bench's first cut at tt (Rank-1 extracted, the rest schematic, no mismatch).
  The product of the block runs' held gains was 0.687 and the whole circuit's gain (mismatch
  deck at reltol 1e-4) 0.668, 2.9 % apart against the row's 2 %. Rank-2's run was fed a DC level
  through 300 ohm, as in bench rank2, and every transient ran with its default 20 ps step limit.
- Cause 1: Rank-1 holds 0.475 ns after the CK fall at tt, the delay of its clock buffer and
  drivers, so a Rank-2 window sees Rank-1 tracking for most of its length and has about 300 ps,
  under three of its time constants, on the held sample before it closes. Rank-1's tracked
  output is 0.59 of its input and its held output 0.76. Taken apart at the whole circuit's nodes,
  Rank-2's held output was 0.876 of Rank-1's held level, against 0.891 with a DC input.
- Fix 1: the Rank-1 run writes its output, and the Rank-2 run replays it at Rank-2's input (an
  XSPICE filesource through 300 ohm), so each window sees Rank-1's track and hold at their real
  instants. Rank-2's held gain then read 0.876, as in the whole circuit. The model holds Rank-1
  from the CK fall itself, so its Rank-2 gain is this effective held gain, incomplete settling
  included.
- Cause 2: with a 20 ps step limit the integration through each rank's two stops depends on the
  step. The Rank-1 run's held levels scattered by 1 mV from hold to hold, and its gain read 0.770
  at reltol 1e-4 and 0.795 at 1e-3, against 0.759 with a 4 ps limit and 0.760 at reltol 2e-5.
  The whole circuit read 0.679 at reltol 1e-3 and 0.668 at 1e-4 with 20 ps, and 0.6659 and 0.6665
  with 4 ps.
- Fix 2: every transient of the bench runs with a 4 ps step limit, Rank-1's at reltol 1e-4 and
  Rank-2's and the whole circuit's at 1e-3. The whole circuit at 1e-3 reads within 0.1 % of 1e-4
  at that limit, in 361 s of CPU against 539 s. After both fixes the model's worst branch is
  0.38 % (tt), 0.05 % (ss_cold), 0.47 % (ss_hot), 0.32 % (ff_cold) and 0.24 % (ff_hot) under
  the transistors.
- The gain that reltol 1e-3 adds in the whole-circuit benches (signoff/pending, reltol: 3.6 % on
  an earlier tree, 1.9 % here) comes from the 20 ps step limit. With a 4 ps limit the mismatch
  deck at 1e-3 reads within 0.1 % of 1e-4, for 28 % more CPU (361 s against 281 s at tt).
- Study at tt, mismatch deck without mismatch: with 20 ps and reltol 1e-3 the branch gains read
  0.67829, 0.68026, 0.67994 and 0.67886 (0.29 % apart); with 4 ps and 1e-3 they read 0.66586,
  0.66585, 0.66596 and 0.66591; with 4 ps and 1e-4, 0.66643, 0.66643, 0.66652 and 0.66652. Each
  branch moves by 0.083 to 0.092 % between 1e-3 and 1e-4 at 4 ps, under the 0.5 % aim. CPU:
  275 s, 360 s and 478 s. The benches mismatch, record and drift (which reuses the mismatch
  deck) now run at reltol 1e-3 with the 4 ps limit. Stress and power keep 20 ps.
- Planted fault, first choice: Rank-2's input pair at 65 um in place of 6.5 um moved r1_tau_ps
  from 57 to 125 ps at tt and bench bw to 1.08 GHz (tt) and 0.69 GHz (ss_cold), but at ss_hot
  the bw post found no one-pole fit, an error and not a fail, so the fault check cannot count
  it. bw reads 0.5 ns after each CK fall, while Rank-1 holds from about 0.48 ns after it at tt
  and later at ss (F22), so at ss it reads Rank-1 in track, where a slow Rank-1 still carries
  the previous sample. On the faulted copy at ss_hot, reads at 0.5, 0.7 and 0.9 ns gave
  different tone amplitudes. The planted fault became the servo's follower sink (row
  stability).
- bw's reads: each sample is now read 0.2 ns after Rank-1's own cascode gate GC falls (its
  mid-level), not at a fixed delay from the CK fall. On the clean tree bench bw reads 2.58 GHz at
  tt (2.56 before) and 1.77 GHz at ss_hot (1.62 before).
- Open: the bench takes 13 to 15 CPU-minutes a corner (Rank-1 2.5 to 4, Rank-2 4.5 to 5.5, the
  whole circuit 5.5 to 6.5), about twice its aim of 8.

## F31 Rank-1's pair degenerated and redrawn (ibacs_r1)
- Seen: the record at tt on the undegenerated core (commit 2f77d46) reads Rank-1's tracked gain at 0.578, its held gain at
  0.743, its held transfer's HD3 at -39.2 dBc and its hold increment at 22.7 % of the held
  signal with -42.2 dBc of HD3 (ibacs.record's Rank-1 figures), against a chain SFDR of
  38.92 dBc. The increment through the close carries the square-law pair's compression.
- Attempt 1 (schematic, bench r1_hd3 with the held transfer read in each hold): split tails
  2 x 8u/0.5u with a 1.3 kohm rppd between them, pair 16u/0.13u in 4u fingers, sample and dummy
  cascodes 16u, loads 2 x 6u/0.13u with a 212 ohm series rppd a side. Tracked and held HD3 -54.4
  to -63.3 dBc at the five corners, each tail 65 mV over its vdsat at ss_cold, bench bw
  1.83 GHz at ss_hot. The wider loads held VBL1 at 0.44 V (tt) to 0.66 V (ff_hot), where the
  servo's second stage left saturation and it rested 5 to 9 % under its target.
- Attempt 2 (schematic): loads 2 x 4u/0.13u with a 147 ohm series rppd a side, the rest as
  attempt 1. VBL1 0.16 to 0.58 V; tracked HD3 -54.9 to -63.0 dBc and held HD3 -55.2 to
  -64.5 dBc at the five corners. The servo's static replica was degenerated alike (pair 4u, rppd
  2 x 2u/20u, series load 1u/2u, loads 1.65u) and its Miller capacitor taken to 15u, for 74 to
  89 deg on the loop bench.
- Drawn (attempt 1's sizes): tails ABBA, the rppd across the axis, pair ABBA in 4u fingers,
  cascodes in eight split fingers, series rppd over the loads; mirrored pairs share track levels
  so TAILA and TAILB carry 15.0 and 15.6 fF, D1 and D2 11.1 fF each. DRC, LVS (66 devices, the
  rppd's size compared) and capacitance extraction pass, r1_hold reads -61.2 to -68.6 dB at the
  five corners and bench bw 2.33 GHz at ss_hot. Cell 53.60 x 125.59 um against 45.0 x 96.6 um.
- Why attempts 1 and 2 were not kept: GC's and GL's gate loads grew about fourfold and threefold, while
  the two boosted drivers keep sizes made for the old core, and the wiring on GC and GL grew
  from 20.6 and 12.8 fF to 33.0 and 20.0 fF. Extracted at ss_hot, GL's hold level stands 40 mV
  under VDD (1.6 mV under on the schematic), GC's track level is 1.23 V against 1.35 V, and the
  mismatch deck at tt (no mismatch) reads the chain's gain at 0.351 against 0.666 undegenerated.
- Schematic record at tt with attempt 2's core (signoff sim --schematic): sfdr 50.14 dBc,
  max_err 0.180 LSB, chain gain 0.494; Rank-1 held gain 0.30 (ss_cold) to 0.63 (ff_hot) in
  r1_hd3. Rank-2's tail keeps only 0.145 V against 0.207 V vdsat at ss_cold (0.156 V with
  the undegenerated core), set by Rank-2's own pair.
- Attempt 3 (kept, commit 066033f): attempt 2's core with both drivers at wcap 17u and wdrive
  9u (430 fF, k 0.89 to 0.93 at ss_cold), the cap of the gate-load match 4.6u for the wider
  loads, the servo's replica degenerated as in attempt 2, and the core redrawn (cell 56.94 x
  115.90 um). Read on Rank-1 with its bias and Rank-2's static input as load, the clock
  running and the 15.6 MHz sine held in each hold (schematic, the r1_hd3 circuit): held HD3
  -60.2 dBc at tt, -67.5 at ss_cold, -59.1 at ff_cold and -73.3 at ff_hot, against -42.7,
  -51.9, -42.0 and -45.7 dBc for the undegenerated core in the same deck. With the old drivers
  (14u, 6u) the degenerated core held -46.2 dBc at ss_cold, its GL 1.08 V in hold.
- The wider replica's outputs sit about 30 mV under the old one's, and with the old reference
  common mode (lra 4.2u) the servo rested 3.0 to 4.7 % under its target at all five corners
  (servo alone, settled levels); the stress bench's power-up check failed at ss_cold. lra 10u
  brings it to within 2 % (0.980 to 1.001), as the old replica's 0.982 to 1.008.
- Rank-1's stops still part with the corner. In the same deck the current stops first at
  ss_cold: the pair drain, loaded by two 16u cascodes and the pair, cannot follow GC's fall,
  so the cascode current ends at the top of GC's edge while the loads stay on until GL nears
  VDD - |Vtp|; the held gain is 0.38 against 0.62 tracked there (0.35 against 0.68 for the
  undegenerated core, so the effect is not new). The drift bench, Rank-1 extracted, gave
  gain_drift 0 / 6.9 / 13.7 / 10.1 / 6.5 % (tt, ss_cold, ss_hot, ff_cold, ff_hot) against
  0 / 3.2 / 21.6 / 11.0 / 11.7 % with the undegenerated core: the held-gain servo (F32) is
  still what the row needs.
- Whole circuit, clean-clone run of `.ci/run` on commit 005afde (Rank-1 extracted): sfdr
  48.90 / 45.48 / 46.40 / 52.81 / 52.85 dBc (tt, ss_cold, ss_hot, ff_cold, ff_hot), met at every
  corner, against 39.26 / 42.45 / 42.36 / 40.20 / 42.59 before. Rank-1's held samples read
  -50.85 / -42.67 / -43.61 / -52.73 / -53.41 dBc of HD3 (row held_hd3, open at 1.08 V), their
  increment 6.2 % of the held signal at tt and 34.6 % at ss_cold, where the load stops 31 ps
  after the current and the held gain is 0.44 against 0.60 tracked; the increment's own HD3
  there is -60.4 dBc against the held fundamental, so the tracked part at 242 MHz sets the
  held transfer's HD3 at 1.08 V. gain_mismatch 4.46 %
  (4.04 % before, other draws), power 4.89 mW (4.63 mW), bandwidth 1.59 GHz at ss_hot.

## F32 Rank-1's servo on the held gain (ibacs_bias, open, not adopted)
- Built as a separate cell beside the core: a quarter of Rank-1 (split tails, pair, sample
  cascodes on GC, dummies and loads on GL, hold capacitance scaled with the current) fed a DC
  step made from IREF through rppd and centred on Rank-1's own input common mode; its held
  step sampled late in each hold by CMOS transmission gates from CKB and CKP (which ibacs_r1
  now exports, with GC and GL), through timing replicas of the two drivers, gated off in reset
  with the sampled nodes tied to the reference; the reference a resistor ratio of 0.7.
- Loop bench (the .ac margin less 180 fc/fs for the zero-order hold and 360 fc Td for the
  restore-to-sample delay, Td 0.94 to 0.97 ns, with a step of the reference through the
  clocked loop): crossover 33.7 MHz and 64.6 deg sampled (82.2 deg continuous) at tt, 43.2 MHz
  and 58.4 deg (81.2 deg continuous) at ff_cold, under the 60 deg row; the step overshot 8.8 %
  (tt) and 15.6 % (ff_cold). VBL1 took 32 ns (tt) and 23 ns (ff_cold) to settle after reset,
  against about 23 ns for today's servo, so every whole-circuit bench would need a longer
  settle (review finding A5).
- Cause: the plant gain, the sampled held step per volt of VBL1, spreads 4 to 6 times over
  the corners (0.14 at ff_hot, 0.27 at tt, 0.42 at ss_hot, 0.60 to 0.86 at ss_cold; bench loop
  on the degenerated core of F31, schematic). With a 67 fF Miller capacitor the sampled margin
  was 70.5, 68.5, 21.3, 75.5 and 82.3 deg (tt, ss_hot, ss_cold, ff_cold, ff_hot) at 28, 28,
  101, 24 and 13 MHz; with 0.12 pF, 81.2 deg at 17 MHz (tt) and 63.2 deg at 56 MHz (ss_cold)
  with a 39.5 % step overshoot, and VBL1 took 42 ns (tt) to settle within 0.2 %. On the drift
  bench at ss_hot Rank-1's held gain moved -1.8 % (0.528 to 0.519) against +21 % with today's
  servo, and gain_drift fell to 9.4 %, then set by Rank-2 (+11.4 %).
- Not adopted: the row stability would be missed at ff_cold, and the slower settle adds to CI's
  time (F27). The plan's fallback, today's fast tracked-gain loop with a slow outer held-level
  trim, is the next attempt, to be taken with F31's core.

## F33 Gain trim's held response off the model's law (ibacs_r2_trim, ibacs_r2_drv)
- Seen: bench model at tt on commit cec4af2 (whole circuit, Rank-1 extracted): branch 0's held
  gain moved -5.92 % at code 0 and +3.15 % at code 31 from code 16, where the model's linear law
  gave -8.52 % and +7.99 % (row model_trim 4.30 %). Bench trim (Rank-2 alone) gave -5.91 % and
  +3.12 %, +1.28 % from 15 to 16 and +0.18 % from 16 to 17, and branch 0 at code 31 moved
  branch 3 by +0.95 % and branch 2 by +0.57 %. At ss_cold the trim did not act in hold: code 0
  read +0.44 % against code 16.
- Cause: each unit's gate was charged at every window opening from NB2 through two pass gates,
  the window gate onto NBG and then its bit's own. The charge grew with the code and with the
  number of set bits, whose switches hung their junctions on NBG. NB2's dip took current from
  the main tails in that window and, recovering over about 1.3 ns, in the next ones, and the
  units' gates settled more slowly the more of them hung on NBG. At ss_cold a pass gate at
  NB2's level barely conducts (about 140 kohm for 1 um a side at 1.08 V, -40 C), and the enable
  came from PH, four gates after the window's opening. With the units' gates fed from an ideal
  copy of NB2's static level (bench trim, tt) the other branches moved by 0.016 % at most,
  while the steps stayed uneven (0.35 % for the LSB, 0.79 % from 15 to 16).
- Attempt 1: a dummy unit beside each unit, switched while its bit is clear, and every switch
  scaled with its bit, so that each window draws the same charge. Linear (0.30 % a code within
  0.03 %), the others moved by 0.03 % at most, but NBG carried every switch's junctions, NB2
  sank from 557 to 512 mV and the step with it (tt).
- Attempt 2: the bit's selection moved ahead of the window switch and made static, the window
  switches driven break-before-make from PH. tt: 0.465 % a code, linear within 0.05 %. At
  ss_cold and ss_hot the trim did nothing: the pass gates did not conduct and the enable rose as
  PH was falling.
- Fix: every unit's gate stays on NB2 and its source is switched (a window switch, a static bit
  select and a pull-up to VDD outside the window), with a dummy unit into VDD for each clear
  unit; bit k is 2^k unit fingers. The enable TR = W + !PY comes from ibacs_r2_drv, on from the
  window's opening until PH falls, with a tap on W that WA carries too. The model bench reads
  the step in hold at code 20, as the trim procedure does.
- Consequence: NB2 no longer sags at each window (it had stood about 13 mV under its static
  level at tt), so Rank-2 ran at its mirror's full current, where its held HD3 no longer took
  back part of Rank-1's: the record's sfdr at ss_hot fell from 42.13 to 40.85 dBc (CI run on
  commit a066cae). NB2's mirror now gives 85 uA in place of 100 uA: record 39.27, 42.47, 42.39,
  40.20 and 42.56 dBc (tt, ss_cold, ss_hot, ff_cold, ff_hot). The loads' series rppd at 100 ohm
  gave 39.55, 42.98, 42.03, 40.96 and 43.39 dBc, and both changes 39.78, 43.96, 43.74, 40.80 and
  43.08 dBc with a worst sample of 0.87 LSB at ss_cold; neither was adopted.
- Now (bench trim, commit f52c0fc), code 0 and code 31 from code 16: tt -8.30 % and +8.34 %,
  ss_cold -4.53 % and +4.42 %, ss_hot -7.60 % and +7.47 %, ff_cold -8.98 % and +9.09 %, ff_hot
  -11.91 % and +12.20 %. The other branches move by 0.11 % at most and NB2's mean is the same at
  every code. With the mirror at 100 uA, at tt, branch 1's cascode gate and GD stood 0.3 mV apart
  at its close between codes 0 and 31, while the means of NB2 and VBL2 did not move.
- Open: the step moves with temperature, 0.28 to 0.29 % a code at ss_cold, 0.52 to 0.56 % at tt
  and 0.74 to 0.81 % at ff_hot (below and above code 16), because the 0.15u/0.26u unit does not
  track the 13.7u/0.5u tail: its static ratio to the tail runs from 0.54 to 1.54 of its tt value
  over the five corners. With the mirror at 100 uA a 0.3u/1u unit held that ratio within -10 %
  and +15 % and the held step at 0.42 to 0.51 % a code (ss_cold, tt, ff_hot), but the next
  branches moved by up to 0.31 % (ss_cold) against 0.11 % with today's unit. Not adopted.

## F34 Trim enable's inner node kicked below VSS in every window (ibacs_r2_drv)
- Seen: bench stress at ss_cold with a 4 ps step limit (Rank-1 extracted): XMtke of
  ibacs_r2_drv reached |Vds| = 1.325 V in both power-up orders, against 1.32 V; it was the IP's
  worst device. TNk fell to -0.248 V in each window while TRk stood at VDD (1.08 V). Without it
  the IP's worst device was 1.292 V, in Rank-1.
- Cause: the enable TR = NAND(WT, PY) had WT's NMOS next to the output and PY's at VSS. WT falls
  first at the window's opening, cutting TN from TR while PY's NMOS still held it at VSS; PY's
  fall about 0.1 ns later then pulled the isolated TN below VSS through that NMOS's gate, and TN
  stayed there for the window.
- Why it was missed: the stress row's figure includes the kit flip-flops, which set it at every
  corner, and the IP's own figure was printed but judged by no row. The bench stepped at up to
  20 ps, which read the enable at 1.314 V at ss_cold.
- Fix: the two NMOS swapped, PY's next to the output. WT's fall now leaves TN joined to TR until
  PY falls, and TN stays between -0.043 V and +0.25 V (ss_cold). TR rises 12 ps later and falls
  8 ps earlier at ss_cold, the window being about 0.6 ns long. The stress bench steps at 4 ps at
  most, as the other whole-circuit decks, and row stress_own judges the IP's own devices at
  ss_cold and ss_hot: 1.2922 V at ss_cold, in Rank-1 (bench stress, Rank-1 extracted). With the
  4 ps limit the kit cells' figure at ss_cold rose from 1.329 V to 1.363 V.
- Trim after the fix (bench trim, Rank-2 alone), code 0 and code 31 from code 16: tt -8.28 % and
  +8.31 %, ss_cold -4.46 % and +4.34 %, ss_hot -7.44 % and +7.28 %, ff_cold -8.97 % and +9.08 %,
  ff_hot -11.90 % and +12.18 %; the other branches move by 0.11 % at most.

## F35 One trim pass leaves a seed 1.5 % apart (trim procedure, open)
- Seen: `make trim-seeds` on the circuits of commit 005afde (Rank-1 degenerated, three fixed
  mismatch seeds at tt, the datasheet's procedure in bench drift): branches 0.28, 0.99 and
  1.51 % apart after trim (row trim_spread of signoff/trim/ibacs_trim.toml, at most 1 %),
  against 0.56, 0.47 and 0.62 % on commit d67cceb. The new core draws every seed anew.
- Cause (seed 3): the branches stood 10 % apart at code 16 (0.5653 to 0.6243). Branch 1's step,
  read from code 16 to 20, was 0.618 % a code; its code went to 7, and nine codes down moved its
  gain 4.45 % against 5.56 % predicted, so it stayed 1.2 % above the mean. The step below code
  16 is smaller than the step above it by about a fifth there, against 3 to 9 % on the mean
  steps at no mismatch.
- Not mended here: the next attempt is a second pass, its step read on the side the code
  moves, before the check read of the procedure's step 3.

