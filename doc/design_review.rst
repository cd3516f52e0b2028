..
   -----------------------------------------------------------------------------------------
   design_review.rst         Review findings, fixes and the runs that cover them
   -----------------------------------------------------------------------------------------

=============
Design review
=============

1. Review of the plan
=====================

The plan was reviewed before any circuit existed (findings R1 to R11), and again for cases in
ordinary operation (C1 to C3). Table 1 gives each finding with its failing case, its severity,
the fix and the test or run that covers it.

.. list-table:: Table 1. Findings on the plan
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - R1
     - The standard-cell flop's clock-to-Q (0.13 to 0.45 ns) raced the blank, so a window
       re-opened as Rank-1 re-entered track.
     - high
     - EN comes one period early and is retimed on the CK rise by transistor flops in
       ``ibacs_r2_drv``. The blank covers only their clock-to-Q.
     - Bench ``record`` prints the smallest window gap and the close-to-track margin at the
       gates, and fails with no figures when either is not positive (tests in
       ``tests/test_record.py``).
   * - R2
     - Boosted gates had no DC or reset state. At .op each coupled node sat at its restore
       level, and the first edge pushed it about 1 V past the rail.
     - high
     - RSTN parks every driver in its restored state, and the clock starts and stops only in
       reset. No .op, .ac or .noise is taken of a boosted state.
     - Bench ``stress`` (VDD ramp, reset release, clock stop and restart), and bench ``hold``,
       which prints the gate levels in its window.
   * - R3
     - A replica load rail left mu_n/mu_p in the gain, about +20 % / -15 % for the chain.
     - high
     - A replica-gain servo a rank (``ibacs_servo``) sets the load's on-level so that the
       replica's gain is a resistor ratio.
     - Benches ``drift`` and ``loop`` at every corner.
   * - R4
     - Skew between a branch's cascode-off and load-off edges sets its gain (1.5 % a ps).
     - high
     - Superseded by F-A, which gives each rank one stop.
     - Benches ``mismatch`` and ``drift``.
   * - R5
     - Rank-2's stack did not close at ss_cold, nor its cascode window at ff_hot.
     - high
     - One device under the pair in any path (single tail, gate-switched trim units), and VBC2
       from a replica (F-I).
     - Benches ``mismatch`` (smallest tail and pair Vds) and ``drift``.
   * - R6
     - A 4-bit trim with code 8 nominal reached only +4.9 %.
     - medium
     - 5-bit trim, code 16 nominal.
     - Bench ``drift`` (trim solved at 27 C, 1.2 V).
   * - R7
     - The HD3 budget counted only the pair.
     - high
     - Per-rank DC HD3 sweeps at all five corners (F-G).
     - Per-rank HD3 sweeps (F-G) and bench ``record`` (sfdr).
   * - R8
     - CI time added to 50 to 75 minutes.
     - medium
     - Short DC-level benches, off-grid tones for the bandwidth and one-instance sub-ADC loads
       (F-H).
     - ``.ci/run`` prints each bench's core and wall minutes.
   * - R9
     - The kit draws a length error per instance, whatever m.
     - medium
     - Matched devices are separate instances, with L above minimum where matching matters.
     - Bench ``mismatch``, 30 seeds.
   * - R10
     - The ring could lock up, and reset release was asynchronous.
     - high
     - Synchronised release, a self-correcting ring, and the gap cascode on whenever no window
       is open.
     - ``benches/logic_smoke.sh`` (release near a CK edge), bench ``logic`` (the logic's
       self-checking bench and the Icarus reset test) and the planted fault
       ``tests/faults/phase_ring_no_recovery.patch``.
   * - R11
     - Bandwidth tones on the k fs/2 grid alias to DC or Nyquist.
     - medium
     - Off-grid coherent tones and a one-pole fit.
     - Bench ``bw`` and ``tests/test_bw.py``.
   * - C1
     - A gain servo had a second stable state with its loads off.
     - high
     - RSTN pulls VBL near VSS, and a guard device in ``ibacs_servo`` leaves the loop one
       stable state.
     - Bench ``stress`` fails unless both servos settle on target after a VDD-first and an
       IREF-first power-up.
   * - C2
     - The sub-ADCs had no phase or strobe.
     - high
     - Phase outputs PH0 to PH3 from the retimed windows, loaded in every whole-circuit bench.
     - Benches ``record``, ``mismatch`` and ``drift`` read from the fall of PHk.
   * - C3
     - Window overlap and a late close could not fail sign-off.
     - high
     - The record's post fails with no figures when a margin is not positive.
     - ``tests/test_record.py``.

2. Review of the first cut
==========================

Findings F-A to F-L were read from the first cut's netlists, benches and waveforms. Table 2
gives each with its failing case, severity, fix and the test or run that covers it. The
F-numbers in the fix column are the notes of Design failures.

.. list-table:: Table 2. Findings on the first cut
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - F-A
     - Each rank's held sample was set by two separate stops. Rank-2's held differential fell
       13 % at tt and 2 % at ff_hot, and Rank-1's moved -34 % at tt and +12 % at ff_hot. The
       chain's held gain was 0.40 against 0.72 tracked.
     - high
     - In Rank-2 the gap cascode's gate GD is boosted from a fifth window stage, so it rises
       with GLk from one final-stage edge (F19). In Rank-1 the dummy cascodes' gates are on the
       load gate GL, GC carries GL's gate load, and the hold capacitors are 55 fF (F15).
       The drawn Rank-1's restore gate fell after its cap driver rose and was high for only
       200 ps of the track, so the load gate sat 60 to 80 mV under VBL1. The gate's widths are
       now instance parameters, wide in Rank-1 (F28). Stops within 2 ps and gain_drift remain
       open (signoff/pending, gain_drift and rank_stops).
     - Bench ``record`` prints both ranks' stops from probe devices at every corner. Bench
       ``rank2`` (Rank-2), bench ``drift``, and the reltol study in the mismatch deck: with a
       4 ps step limit each branch gain moves 0.08 to 0.09 % between reltol 1e-3 and 1e-4 at tt
       (F30).
   * - F-B
     - At ss both servos railed with VBL near 0 V. Benches bw and hold had no operating point
       at ss_cold, and drift had no figure at ss.
     - high
     - The loads are wider, two instances a side, and the replicas sit at the main ranks'
       densities through the servo's parameters. The servo amplifier's pairs are 6 um wide, so
       its tails stay saturated at ss_hot, and Rank-2's servo has its own common-mode resistor.
       With the bias block alone at its operating point (exploration deck), VBL1 spans 0.145 to
       0.536 V and VBL2 0.191 to 0.443 V, and both servos are within 0.975 to 1.013 of their
       target.
     - Benches ``loop``, ``hold``, ``bw`` and ``drift`` at every corner.
   * - F-C
     - The load's gate in hold sat 3 mV below VDD at tt and 58 mV below at ss_hot.
     - medium
     - The hold level is set by VBL, not by a larger boost. Rank-1's hold level clears VDD by
       45 mV (ss_cold) to 389 mV (ff_hot), and Rank-2's by 23 mV (ss_hot) to 207 mV.
     - Bench ``hold`` prints load_off_above_vdd at every corner, and bench ``rank2``.
   * - F-D
     - The record's post stopped at ss on the run's last window, whose PH3 fall lay past the
       end of the run.
     - medium
     - The close-to-track margin is taken from Rank-1's own hold and track edges, so a Rank-1
       latency past half a period (680 ps at ss, extracted) is judged right (F23).
     - ``tests/test_record.py`` (both cases) and bench ``record`` at ss_cold and ss_hot.
   * - F-E
     - Servo phase margin 57 deg at ff_cold.
     - high
     - The follower is 8 um on a 120 uA sink, the nulling resistor 3.4 kohm, and the Miller
       capacitor 1.7 times larger and an instance parameter (F18, F25). The margin is 73.3 to
       82.0 deg at the five corners and 73.8 to 85.6 deg at the eight crossings.
     - Bench ``loop`` at every corner and at the crossings (``make crossed``), and the planted
       fault ``tests/faults/servo_miller_width.patch``.
   * - F-F
     - 1.59 V inside a kit flip-flop and 1.44 V in the boost's NOR at tt, and 1.72 V at
       ff_cold.
     - high
     - The stress bench prints vmax_own_v (the IP's devices) and vmax_kit_cells_v (the logic's
       kit cells) beside vmax_v. The floating nodes of the boost's NOR, its restore gate and
       Rank-2's blank are clamped (F24). What remains in the IP's own devices is CKP's
       overshoot at the boosts' clock input and Miller bumps of 0.1 to 0.15 V, and the kit
       flops stay in the row. Each of the kit flip-flops sg13g2_dfrbpq_1 and _2, dfrbp_1 and
       _2 and sdfrbpq_1, simulated alone at ff_cold, netlisted and extracted from its own
       layout, takes its clocked keeper's middle node to about 1.55 V and -0.27 V with 40, 100
       and 200 ps clock edges alike, since the cell makes its own inner clock. The locked
       limits now mark the row out of reach while the logic is hardened in the kit's cells; it
       stays printed and pending with its figure.
     - Bench ``stress`` at every corner, which prints the IP's own worst and the kit cells'
       worst beside the row's figure.
   * - F-G
     - Chain HD3 was -41.85 dBc at tt, and the linearity rested on a null of load expansion
       against pair compression.
     - high
     - Taken apart term by term (F20), the chain's third harmonic is set by Rank-1's held
       transfer. Rank-2's pair is degenerated by rppd on split tails, with series rppd in the
       loads and the servo's replica alike, for a DC HD3 of -45.8 to -61.2 dBc. Rank-1's drawn
       load gate is mended (F28). Rank-1's own degeneration, -43.3 dBc in the chain on its
       schematic, is not drawn. Open.
     - Benches ``r1_hd3`` and ``r2_hd3`` at the five corners, and bench ``record`` (sfdr).
   * - F-H
     - CI took 62 to 65 minutes on 8 cores, 469 CPU-minutes.
     - high
     - The whole-circuit decks run at reltol 1e-3 with a 4 ps step limit (F30), and .ci/run
       prints each bench's runs, core-minutes, longest run and span (tools/bench_times.py). CI
       takes 521 CPU-minutes and 73 minutes on 8 cores with the model bench and the step limit,
       over the 200 CPU-minute aim after three recorded attempts (F27). Open (ci_time).
     - The bench times that .ci/run prints.
   * - F-I
     - VBC1 and VBC2 came from diodes near threshold.
     - medium
     - VBC1 comes from 20 uA into a kit rppd, within the restore switch's reach at ss_cold
       (F16). VBC2 is still a diode. At ss_cold Rank-2's cascode gates undershoot VBC2 on every
       fall, and that undershoot is what turns the branch cascodes off in hold. With the restore
       made strong, the gates sit at VBC2 and the branch current runs 472 ps past its load's
       stop (F29). A replica level that rises at ss would do the same, so the driver first needs
       separate off and on levels. Open (vbc_replica).
     - Mismatch deck at ss_cold with the gates saved, bench ``rank2`` at ss_cold and ff_cold,
       and bench ``stress``.
   * - F-J
     - The review table stood at docs/review.md, files opened with long summaries, and
       ibacs_r2 wrote its trim DAC out four times.
     - low
     - This table is in doc/design_review.rst, and the trim DAC is its own cell
       (ibacs_r2_trim). Files carry the house style as they are revised.
     - Read at the next review.
   * - F-K
     - Skew explained only part of the branch spread (4.67 % sigma).
     - high
     - Attributed with one group mismatched at a time, the boosted drivers' timing gives
       5.8 %, the driver's own devices 1.3 %, the loads 0.62 % (1.94 % at L 0.13 um, fixed by
       L 0.2 um) and the trim 0.5 %. Within the boosts the NOR leads (F21). Three attempts (a
       larger front end, a larger cap driver, one shared close edge) are recorded, and the row
       is open.
     - Bench ``rank2`` with grouped mismatch, and bench ``mismatch`` over 30 seeds.
   * - F-L
     - The README's make test stopped on a fresh machine with no pytest.
     - medium
     - ``make setup`` installs requirements.txt. ``make record`` and ``make test`` call it, and
       .ci/run calls ``make test``.
     - A fresh clone with the README's two commands.

3. Review of the third plan
===========================

The amendment that makes each servo regulate its rank's held gain, degenerates Rank-1's pair and
closes Rank-2 on one shared edge was reviewed before it was built (findings A1 to A5). Table 3
gives each finding with the run that covers it and its state in this tree. The F-numbers are the
notes of Design failures.

.. list-table:: Table 3. Findings on the third plan
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - A1
     - The held-gain servo's sample switch could not conduct: an NMOS gated from GL sees GL's
       hold level only 40 to 350 mV above VDD against a held node near VDD - 0.1 V, and the
       loop could lock with VBL1 at VSS.
     - high
     - The clocked replica (F32) samples through a CMOS transmission gate at logic levels
       from Rank-1's final clock stage CKB and CKP, which ``ibacs_r1`` now exports, gated off
       in reset with the sampled nodes tied to the reference. Not adopted in this tree
       (F32); today's servo holds a static replica's tracked gain.
     - Bench ``loop`` and the stress bench's power-up run on the clocked servo (F32).
   * - A2
     - A sampled loop's delay was not counted: the zero-order hold (180 fc/fs) and the
       restore-to-sample delay (360 fc Td) cost tens of degrees.
     - high
     - The clocked servo's loop bench prints the .ac margin less the sampled delay's phase at
       the crossover, and a step of the reference through the clocked loop. Its sampled margin
       was 64.6 deg at tt and 58.4 deg at ff_cold, under the 60 deg row, so it is not adopted
       (F32).
     - Bench ``loop`` at every corner (F32).
   * - A3
     - The gap cascode's lead from a raised restore level is out of the NMOS restore switch's
       reach at ss_cold.
     - high
     - To be taken with Rank-2's single close edge: GD's lead from its swing (k of 0.88 or
       more), F29's restore-gate race first. Not built.
     - Record at every corner, once built.
   * - A4
     - Degeneration took both tails toward triode at ss_cold (Rank-1's low-side source falls
       about 44 mV at the trough; Rank-2's tail follows Rank-1's lower output common mode).
     - high
     - Adopted with F31's attempt 3 (commit 066033f): split tails of 8u/0.5u each, so no DC
       current crosses the degeneration. Bench ``r1_hd3`` prints Rank-1's mean tail level,
       0.33 V at ss_cold on the schematic; the mismatch deck's least over 30 seeds at tt is
       0.359 V for Rank-1's tail and 0.250 V for Rank-2's, and 0.30 V for Rank-1's at the
       crossed corners ss_cold_hv and ss_passives_bcs (F25). The least Vds at ss_cold itself
       is not printed by a bench.
     - Bench ``r1_hd3`` at every corner; the mismatch deck prints each tail's least Vds;
       ``make crossed``.
   * - A5
     - A slow servo breaks the CI budget: a 10 MHz loop adds about 75 ns to every
       whole-circuit run.
     - medium
     - The clocked servo was compensated for a 34 to 43 MHz crossover; it still took 32 ns to
       settle after reset at tt against about 23 ns today (F32). CI's time is an open item
       (F27).
     - ``.ci/run`` prints each bench's runs, core-minutes and longest run.

The review's state of two earlier findings after this work: F-A (one stop a rank) is replaced
by the held-gain budget, each rank's held gain within 3 % of its 27 C, 1.2 V value, which is
open with the held-gain servo; F-F (stress) is out of reach in the locked limits while the logic
is hardened in the kit's cells, and its row stays printed and pending.

4. Findings after the corner work
=================================

Table 4 gives the findings on the gain trim and its enable, and on the degenerated Rank-1.

.. list-table:: Table 4. Findings after the corner work
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - T1
     - Held trim uneven, moving other branches; the model missed code 31 by 4.3 %.
     - high
     - Units' gates on NB2, sources switched from the window's opening, dummies for clear
       bits (F33).
     - Row model_trim; bench ``trim``.
   * - T2
     - Trim enable's inner node kicked 0.25 V below VSS in each window: 1.325 V across
       XMtke at ss_cold.
     - medium
     - NMOS stack swapped, PY next to the output (F34).
     - Row stress_own; bench ``stress`` at a 4 ps step limit.
   * - D1
     - The degenerated core's wider gates on the old drivers (14u, 6u): GL reached only
       1.08 V in hold at ss_cold and Rank-1's held HD3 was -46.2 dBc there (schematic).
     - high
     - Both drivers at wcap 17u and wdrive 9u, k 0.89 to 0.93 at ss_cold (F31).
     - Row held_hd3 and sfdr in bench ``record``; bench ``hold`` prints the load's off level
       above VDD.
   * - D2
     - The degenerated replica's outputs sit about 30 mV lower, and the servo rested 3.0 to
       4.7 % under its target at every corner.
     - medium
     - Reference common mode re-centred, lra 10u: within 2 % (F31).
     - The stress bench's power-up check (each servo within 3 % of its target).
