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
     - EN one period early, retimed on the CK rise by transistor flops in ``ibacs_r2_drv``; the
       blank covers only their clock-to-Q.
     - bench ``record`` prints the smallest window gap and the close-to-track margin at the
       gates, and fails with no figures when either is not positive (tests in
       ``tests/test_record.py``)
   * - R2
     - Boosted gates had no DC or reset state: at .op each coupled node sat at its restore
       level and the first edge pushed it about 1 V past the rail.
     - high
     - RSTN parks every driver in its restored state; the clock starts and stops only in reset;
       no .op, .ac or .noise of a boosted state.
     - bench ``stress`` (VDD ramp, reset release, clock stop and restart); bench ``hold`` prints
       the gate levels in its window
   * - R3
     - A replica load rail left mu_n/mu_p in the gain: about +20 % / -15 % for the chain.
     - high
     - A replica-gain servo a rank (``ibacs_servo``) sets the load's on-level so that the
       replica's gain is a resistor ratio.
     - benches ``drift`` and ``loop`` at every corner
   * - R4
     - Skew between a branch's cascode-off and load-off edges sets its gain (1.5 % a ps).
     - high
     - Superseded by F-A: one stop a rank.
     - benches ``mismatch`` and ``drift``
   * - R5
     - Rank-2's stack did not close at ss_cold, nor its cascode window at ff_hot.
     - high
     - One device under the pair in any path (single tail, gate-switched trim units); VBC2
       from a replica (F-I).
     - benches ``mismatch`` (smallest tail and pair Vds) and ``drift``
   * - R6
     - A 4-bit trim with code 8 nominal reached only +4.9 %.
     - medium
     - 5-bit trim, code 16 nominal.
     - bench ``drift`` (trim solved at 27 C, 1.2 V)
   * - R7
     - The HD3 budget counted only the pair.
     - high
     - Per-rank DC HD3 sweeps at all five corners (F-G).
     - per-rank HD3 sweeps (F-G); bench ``record`` (sfdr)
   * - R8
     - CI time added to 50 to 75 minutes.
     - medium
     - Short DC-level benches, off-grid tones for the bandwidth, one-instance sub-ADC loads
       (F-H).
     - ``.ci/run`` prints each bench's core and wall minutes
   * - R9
     - The kit draws a length error per instance, whatever m.
     - medium
     - Matched devices are separate instances, with L above minimum where matching matters.
     - bench ``mismatch``, 30 seeds
   * - R10
     - The ring could lock up, and reset release was asynchronous.
     - high
     - Synchronised release, self-correcting ring, gap cascode on whenever no window is open.
     - ``benches/logic_smoke.sh`` (release near a CK edge); the logic's self-checking bench is
       not built yet (``signoff/pending``)
   * - R11
     - Bandwidth tones on the k fs/2 grid alias to DC or Nyquist.
     - medium
     - Off-grid coherent tones and a one-pole fit.
     - bench ``bw``; ``tests/test_bw.py``
   * - C1
     - A gain servo had a second stable state with its loads off.
     - high
     - RSTN pulls VBL near VSS; a guard device in ``ibacs_servo``.
     - bench ``stress`` fails unless both servos settle on target after a VDD-first and an
       IREF-first power-up
   * - C2
     - The sub-ADCs had no phase or strobe.
     - high
     - Phase outputs PH0 to PH3 from the retimed windows, loaded in every whole-circuit bench.
     - benches ``record``, ``mismatch``, ``drift`` read from the fall of PHk
   * - C3
     - Window overlap and a late close could not fail sign-off.
     - high
     - The record's post fails with no figures when a margin is not positive.
     - ``tests/test_record.py``

2. Review of the first cut
==========================

Findings F-A to F-L were read from the first cut's netlists, benches and waveforms. Table 2
gives each with its failing case, severity, fix and the test or run that covers it.

.. list-table:: Table 2. Findings on the first cut
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - F-A
     - Each rank's held sample was set by two separate stops: Rank-2's held differential fell
       13 % at tt and 2 % at ff_hot, Rank-1's moved -34 % at tt and +12 % at ff_hot; chain held
       gain 0.40 against 0.72 tracked.
     - high
     - Rank-2: the gap cascode's gate GD is boosted from a fifth window stage, so it rises with
       GLk from one final-stage edge (doc/failures.md F19). Rank-1: the dummy cascodes' gates
       are on the load gate GL, GC carries GL's gate load, 55 fF hold capacitors (F15).
       The drawn Rank-1's restore gate fell after its cap driver rose and was high for only
       200 ps of the track, so the load gate sat 60 to 80 mV under VBL1: the gate's widths are
       now instance parameters, wide in Rank-1 (F28). Stops within 2 ps and gain_drift remain
       open (signoff/pending, gain_drift and rank_stops).
     - bench record prints both ranks' stops from probe devices at every corner; bench rank2
       (Rank-2); bench drift; reltol study in the mismatch deck and F27
   * - F-B
     - At ss both servos railed with VBL near 0 V; bw and hold had no operating point at
       ss_cold; drift had no figure at ss.
     - high
     - Wider loads, two instances a side, replicas at the main ranks' densities through the
       servo's parameters; the servo amplifier's pairs 6 um, so its tails stay saturated at
       ss_hot, and Rank-2's servo its own common-mode resistor. With the bias block alone at
       its operating point (exploration deck): VBL1 0.145 to 0.536 V, VBL2 0.191 to 0.443 V, both
       servos within 0.975 to 1.013 of their target.
     - benches loop, hold, bw, drift at every corner
   * - F-C
     - The load's gate in hold sat 3 mV below VDD at tt and 58 mV below at ss_hot.
     - medium
     - Set by VBL, not by a larger boost: Rank-1's hold level clears VDD by 45 mV (ss_cold) to
       389 mV (ff_hot); Rank-2's by 23 mV (ss_hot) to 207 mV.
     - bench hold prints load_off_above_vdd at every corner; bench rank2
   * - F-D
     - record's post stopped at ss on the run's last window, whose PH3 fall lay past the run.
     - medium
     - The close-to-track margin is taken from Rank-1's own hold and track edges, so a Rank-1
       latency past half a period (680 ps at ss, extracted) is judged right (F23).
     - tests/test_record.py (both cases); record at ss_cold and ss_hot
   * - F-E
     - Servo phase margin 57 deg at ff_cold.
     - high
     - Follower 8 um on a 120 uA sink, nulling resistor 3.4 kohm, Miller capacitor 1.7 times
       larger and an instance parameter (F18, F25): 73.3 to 82.0 deg at the five corners, 73.8
       to 85.6 deg at the eight crossings.
     - bench loop at every corner and at the crossings (make crossed); planted fault
       tests/faults/servo_miller_width.patch
   * - F-F
     - 1.59 V inside a kit flip-flop and 1.44 V in the boost's NOR at tt; 1.72 V at ff_cold.
     - high
     - The stress bench prints vmax_own_v (the IP's devices) and vmax_kit_cells_v (the logic's
       kit cells) beside vmax_v. The floating nodes of the boost's NOR, its restore gate and
       Rank-2's blank are clamped (F24); what remains in the IP's own devices is CKP's overshoot
       at the boosts' clock input and Miller bumps of 0.1 to 0.15 V; the kit flops stay in the
       row. Open.
     - bench stress at every corner
   * - F-G
     - Chain HD3 -41.85 dBc at tt; linearity was a null of load expansion against pair
       compression.
     - high
     - The chain's third harmonic taken apart term by term (F20): Rank-1's held transfer sets
       it. Rank-2: pair degenerated by rppd on split tails, series rppd in the loads, the servo's
       replica alike: DC HD3 -45.8 to -61.2 dBc. Rank-1's drawn load gate mended (F28). Rank-1's
       own degeneration, -43.3 dBc in the chain on its schematic, is not drawn. Open.
     - benches r1_hd3 and r2_hd3 at the five corners; bench record (sfdr)
   * - F-H
     - CI took 62 to 65 minutes on 8 cores, 469 CPU-minutes.
     - high
     - Whole-circuit decks at reltol 1e-3 (3x faster); .ci/run prints each bench's runs, core-
       minutes, longest run and span (tools/bench_times.py). 285 CPU-minutes and 40 minutes on
       8 cores, over the 200 CPU-minute aim after three recorded attempts (F27): open
       (ci_time).
     - .ci/run's bench times
   * - F-I
     - VBC1 and VBC2 came from diodes near threshold.
     - medium
     - VBC1 from 20 uA into a kit rppd, within the restore switch's reach at ss_cold (F16).
       VBC2 still a diode. Its cascodes' 1.313 V at ff_cold is their Vds in the drivers' reset
       state, capped by VDD, and a lower VBC2 raised it; the need is at ss_cold, where the
       pair's Vds falls to 45 mV in the hand-off, so a VBC2 that rises at ss. Open
       (vbc_replica).
     - Rank-1 exploration deck at ss_cold; bench rank2 at ff_cold; bench stress
   * - F-J
     - The review table stood at docs/review.md; files opened with long summaries; ibacs_r2
       wrote its trim DAC out four times.
     - low
     - This table in doc/design_review.rst; the trim DAC is its own cell (ibacs_r2_trim);
       touched files carry the house style.
     - read at the next review
   * - F-K
     - Skew explained only part of the branch spread (4.67 % sigma).
     - high
     - Attributed with one group mismatched at a time: boosted drivers' timing 5.8 %, the
       driver's own devices 1.3 %, loads 0.62 % (1.94 % at L 0.13 um, fixed by L 0.2 um), trim
       0.5 %; within the boosts the NOR leads (F21). Three attempts (a larger front end, a
       larger cap driver, one shared close edge) are recorded; the row is open.
     - bench rank2 with grouped mismatch; bench mismatch, 30 seeds
   * - F-L
     - The README's make test stopped on a fresh machine with no pytest.
     - medium
     - make setup installs requirements.txt; make record and make test call it, and .ci/run
       calls make test.
     - a fresh clone, the README's two commands
