# IBACS: a 1 GS/s two-rank hierarchical track-and-hold on IHP SG13G2

IBACS is the front end of the 6-bit ADC of a DSP-based wireline receiver: a differential
track-and-hold that samples at 1 GS/s and hands four interleaved 250 MS/s held samples to four
SAR sub-ADCs. Rank-1 is a cascode sampler whose sampling switch is merged into its buffer
(Design Techniques for 50GS/s ADC, Sections III and V.A): a telescopic stage whose cascodes and
PMOS triode loads are switched by AC-coupled boosted gate drivers, so no series switch stands
between the signal and the held node. Rank-2 is a four-way cascode demultiplexer built the same
way, with a 5-bit gain trim a branch. Replica servos hold each rank's gain to a resistor ratio
over supply and temperature. A small SystemVerilog ring makes the four phases. Everything analog
is hand-written SPICE on the kit's sg13_lv devices, rppd resistors and cap_cmim capacitors.

```
            VDD 1.08-1.32 V            IREF 50 uA in           TRIM0..3 (5 bits each, static)
                                           |                           |
INP,INN --25R--> +-----------+ V1P,V1N +--------------------------+ OUTkP/N +-------------+
1.0 V CM         | ibacs_r1  |-------->| ibacs_r2: input pair,    |-------->| ibacs_cload | x4
400 mVpp diff    | sampler,  |         | 4 branch + gap cascodes, |         | (sub-ADC)   |
                 | clock buf,|         | 4 load pairs, 4 trims    |         +-------------+
CK --50R-------->| 3 boosted |         +--------------------------+
1 GHz, 50 %      | drivers   |             ^ G0-3, GL0-3, GD
      |          +-----------+   +---------+-----------+ EN[3:0] +------------------+
      +------------------------->| ibacs_r2_drv: flops, |<--------| ibacs_phase (SV) |<- RSTN
      |                          | blank, 8 boosted +   |         | one-hot ring /4  |
      |                          | gap driver           |-> PH0..3 (strobes to the sub-ADCs)
      +------------------------------------------------------------>| d_cosim / cells  |
ibacs_bias: mirrors, two ibacs_servo gain servos (VBL1, VBL2), restore levels VBC1, VBC2
```

OUTk holds its sample for 3 ns from the fall of PHk; a sub-ADC takes its strobe from PHk.

## Results

All figures below are from the schematic (no layout is drawn yet), from one CI run of `make test`
on this tree: `signoff run signoff/ibacs.toml` at the specification's five corners (tt 1.2 V
27 C; ss 1.08 V -40 C and 105 C; ff 1.32 V -40 C and 105 C). That run ended SIGNOFF FAIL:
the rows below that miss were not yet on `signoff/pending`, which was then written from its
figures; a second clean-clone run of `.ci/run` gave the same figures and ended SIGNOFF OPEN
(exit 0, 64 minutes). "-" means the bench gave no figure there (reason in
`signoff/pending`).

| row (limit) | tt | ss_cold | ss_hot | ff_cold | ff_hot | state |
|---|---|---|---|---|---|---|
| function_tt: worst error of 128 samples (<= 1 LSB) | 0.33 LSB | | | | | met |
| function (<= 1 LSB) | 0.33 | - | - | 0.27 | 0.36 | open (ss: no figure) |
| sfdr, 4 branches, 242 MHz (>= 42 dBc) | 41.85 | - | - | 44.22 | 40.84 | open |
| bandwidth, Rank-1, 25 ohm source (>= 1.0 GHz) | 5.80 | - | 3.69 | 7.04 | 6.11 | open (ss_cold; layout) |
| feedthrough at 480 MHz (<= -40 dB) | -94.1 | - | -67.7 | -100.0 | -101.5 | open (ss_cold; layout) |
| gain drift from 27 C, 1.2 V (<= 6 %) | 0 | - | - | 5.07 | 31.7 | open |
| branch gain mismatch sigma, 30 seeds (<= 1.5 %) | 4.67 | | | | | open |
| device stress (<= 1.32 V) | 1.59 | - | - | 1.72 | 1.63 | open |
| servo phase margin (>= 60 deg) | 74.5 | - | 82.5 | 57.0 | 64.3 | open |
| power, clocks and logic cells included (<= 5 mW) | 3.72 mW | | | | | met |
| noise, track-mode estimate (stretch, <= 0.8 mVrms) | 1.44 | 1.05 | 1.49 | 1.33 | 1.86 | stretch, unmet |

Other figures of the same run at tt: chain gain 0.40 (held), SNDR 41.7 dB, HD3 -41.85 dBc,
smallest window gap 295 ps and close-to-track margin 89 ps at the transistor gates, each branch's
cascode-off to load-off skew 11.1 ps (drift bench, no mismatch), both gain servos settled
within 1.1 % of their target after a VDD-first and an IREF-first power-up.

Step-size and tolerance study (mismatch bench at tt, one 64 ns run each): a 20 ps maximum step
moved the branch gains by at most 0.11 % against 5 ps; reltol 1e-3 moved them by 5.6 % and
trapezoidal integration by 0.9 % against gear at reltol 1e-4, which the benches use.
CI's sign-off took 62 minutes on 8 cores (its aim is 30): see `signoff/pending`.

### Rank-1 layout

`layout/ibacs_r1.py` draws `ibacs_r1` with its boosted drivers from the kit's PCells
(`make layout`; picture `doc/plots/ibacs_r1_layout.png`, `make plots`). The core sits at the
bottom: the tail, the input pair in common centroid (ABBA), the sample and dummy cascodes and the
loads mirrored about one axis, and the hold capacitors on either side; the cascode gate's
load-match capacitor stands in the capacitor column, level with the tail. The load driver, the cascode
driver and the clock buffer are rows above it, each coupling capacitor beside its own driver.
The cascodes carry split contacts: drain contacts on the top 40 % of each finger, source contacts
on the bottom 40 %. `signoff run signoff/ibacs_r1.toml` checks the drawing (DRC with the kit's
deck, LVS, capacitance extraction) and simulates `r1_hold`, Rank-1 alone, extracted, at the five
corners. The table gives that row for the drawing of the present `cells/ibacs_r1.sp`
(44.2 um x 88.8 um, 221 fF of extracted wiring), beside the schematic without wire estimates.

| r1_hold feedthrough, 480 MHz (<= -40 dB) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| extracted | -64.7 | -63.0 | -66.2 | -63.3 | -62.3 |
| schematic | -94.7 | | | | |
| extracted, full-width contacts on the sample cascodes | -43.3 | | | | -41.4 |

Through `signoff/ibacs.toml` at tt with the extracted Rank-1, the bandwidth is 4.60 GHz
(schematic 4.86 GHz).

## Commands

    make record    # the main job: the whole circuit at typical (bench record at tt)
    make test      # the tests: measurement unit tests, then signoff run on each configuration

`make test` runs `python3 -m pytest -q tests` and then `signoff run` on `signoff/ibacs.toml`,
and prints `signoff/pending`, the open items with their reasons. `benches/logic_smoke.sh`
runs the phase logic in both views (d_cosim and standard-cell transistors) and compares them;
`benches/r2drv_tb.sp` is the Rank-2 driver's own timing bench. `.ci/run` installs what the
project uses, builds the logic from source (`make logic`) and calls `make test`.

## Tools

- `signoff`, the sign-off command of this machine, is required: it runs the benches at the
  specification's corners and judges every row. Its last line is the verdict, and only a last
  line `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure is on the pending list.
- ngspice 45 (with `vlnggen` and d_cosim), Verilator, Yosys with read_slang, Python 3 with numpy
  and pytest, and the IHP SG13G2 kit under `$PDK_ROOT`.

## Layout of the repository

| folder | what |
|---|---|
| `cells/` | one block a file, hand-written SPICE; `ibacs_top.sp` is the level above the leaves |
| `rtl/` | `ibacs_phase.sv` and its d_cosim wrapper |
| `benches/` | one deck (or command) a bench, named as in `signoff/ibacs.toml` |
| `ibacs/` | measurement code (record analysis, bandwidth, gains, skew, stress scan) |
| `tests/` | unit tests of the measurement code; `tests/cases/` holds their inputs |
| `tools/` | the generator of the logic's standard-cell netlist |
| `layout/` | the script that draws the Rank-1 core, and its picture script |
| `signoff/` | `ibacs.toml`, `ibacs.limits.toml` (the locked specification, unchanged), `pending`; `ibacs_r1.toml` for the drawn Rank-1 |
| `docs/` | `failures.md` (design failures, cause and fix), `review.md` (review findings and their tests) |
