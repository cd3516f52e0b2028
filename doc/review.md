# Design review: findings and the tests or runs that cover them

Findings R1-R11 are from the review of the plan; C1-C3 from a second review of the plan (cases
found by reading, nothing simulated). Each names the test or run in this project that covers it,
or says plainly what does not yet.

| id | finding (short) | covered by | state |
|---|---|---|---|
| R1 | window edges raced the standard-cell flop | `ibacs_r2_drv`: transistor flops retime EN on CK rise, blank covers their tcq; bench `record` measures the smallest window gap and the close-to-track margin at the transistor gates and fails the run (no figures) if either is not positive (case C3); `benches/r2drv_tb.sp` prints tcq, blank and the gap | record: gap 295 / 199 / 225 ps and close-to-track 89 / 57 / 64 ps at tt / ff_cold / ff_hot; ss not measured (record's post defect, pending) |
| R2 | boosted gates had no DC or reset state | RSTN parks every `ibacs_boost` (cascodes at their restore level, loads on); GD is a static level (on) in reset; every transient bench starts in reset with CK running; bench `stress` scans every sg13_lv device from t = 0 through a VDD ramp (two power-up orders), reset release, a clock stop and restart in reset; bench `hold` prints the load, dummy and cascode gate levels in its window | run at every corner: stress 1.59 V at tt (overshoot, F14), open; hold shows the load's off level 3 mV below VDD at tt and 58 mV below at ss_hot, under the plan's VDD + 0.1 V |
| R3 | replica load rail left mu_n/mu_p in the gain | `ibacs_servo` (two in `ibacs_bias`): replica gain = R_t/(R_p+R_t+R_q); bench `drift` at every corner; bench `loop` (phase margin of both loops) at every corner | run at every corner: the replicas hold their target at tt and ff, the held gain still drifts (31.7 % at ff_hot, F13); phase margin 57 deg at ff_cold; open |
| R4 | skew between a branch's cascode-off and load-off edges | one final stage with complementary outputs a branch (`ibacs_r2_drv`) and in Rank-1 (`ibacs_r1`); benches `mismatch` and `drift` print each branch's skew | the finding holds: 11 ps between the gate mid-levels at tt, 4.7 ps sigma over 30 seeds, correlation -0.85 with branch gain (-0.84 %/ps), mismatch sigma 4.67 %; open (docs/failures.md F13) |
| R5 | Rank-2 stack at ss_cold, cascode window at ff_hot | single wide tail and gate-switched trim units (`ibacs_r2`); VBC2 from a diode near threshold (not yet the pair-and-cascode replica: listed in signoff/pending); bench `mismatch` prints each rank's smallest tail and pair Vds | first cut; corners with the corner closure |
| R6 | trim range | 5-bit trim, code 16 nominal (`ibacs_r2`); bench `drift` solves the trim at 27 C, 1.2 V and prints the step when it searches | |
| R7 | HD3 budget counted only the pair | DC-transfer HD3 of the Rank-1 stack (docs/failures.md F2); the load's expansion cancels the pair's compression at gain 0.85; bench `record` prints the chain's hd3_dbc and sfdr_dbc | per-rank block HD3 run at tt and ss_cold not yet a bench: listed in signoff/pending |
| R8 | CI time | short DC-level runs for drift and mismatch; off-grid 32-sample tones for bw; `ibacs_cload` one cap_cmim with m = 64; `.ci/run` prints its wall time; the README records it | step-size study in the README |
| R9 | per-instance length error | matched devices are separate instances; Rank-2 loads two instances a side; bench `mismatch`, 30 seeds | |
| R10 | ring lock-up, asynchronous release | `rtl/ibacs_phase.sv`: synchronised release, self-correcting ring, gap cascode on whenever no window is open; `benches/logic_smoke.sh` runs both logic views with a release close to a CK edge | the logic's self-checking bench (forced illegal state) is not built yet: listed in signoff/pending |
| R11 | bandwidth tones on the k*fs/2 grid | bench `bw`: five off-grid coherent tones, one-pole fit; `tests/test_bw.py`: a known one-pole response reads back, on-grid tones are refused | |
| C1 | a gain servo's second stable state with its loads off | RSTN pulls VBL near VSS; guard device in `ibacs_servo` (docs/failures.md F5); bench `stress` fails unless both servos settle on target after VDD-first and IREF-first power-up | |
| C2 | the sub-ADCs had no phase or strobe | phase outputs PH0..PH3 on `ibacs_top` from the retimed windows, loaded with 31 fF in every whole-circuit bench; benches `record`, `mismatch`, `drift` take their read times from PHk's fall | |
| C3 | window overlap and late close could not fail sign-off | bench `record`'s post (`ibacs.record`) fails, with no figures, when the smallest window gap or the close-to-track margin at the gates is not positive; `tests/test_record.py` covers both cases | |
