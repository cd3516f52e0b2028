# IBACS: a 1 GS/s two-rank hierarchical track-and-hold on IHP SG13G2

## 1. Design

IBACS is the front end of the 6-bit ADC of a DSP-based wireline receiver: a differential
track-and-hold that samples at 1 GS/s and hands four interleaved 250 MS/s held samples to four
SAR sub-ADCs. Rank-1 is a cascode sampler whose sampling switch is merged into its buffer
(Design Techniques for 50GS/s ADC, Sections III and V.A): a telescopic stage whose cascodes and
PMOS triode loads are switched by AC-coupled boosted gate drivers, so no series switch stands
between the signal and the held node. Its dummy cascodes share the load's gate, so one edge turns
the loads off and steers the tail current away. Rank-2 is a four-way cascode demultiplexer built
the same way, with a 5-bit gain trim a branch; its gap cascode is driven as a fifth window, so it
takes the current on the closing branch's own edge. Replica servos hold each rank's gain to a
resistor ratio over supply and temperature. A small SystemVerilog ring makes the four phases.
Everything analog is hand-written SPICE on the kit's sg13_lv devices, rppd resistors and cap_cmim
capacitors.

```
            VDD 1.08-1.32 V            IREF 50 uA in           TRIM0..3 (5 bits each, static)
                                           |                           |
INP,INN --25R--> +-----------+ V1P,V1N +--------------------------+ OUTkP/N +-------------+
1.0 V CM         | ibacs_r1  |-------->| ibacs_r2: input pair,    |-------->| ibacs_cload | x4
400 mVpp diff    | sampler,  |         | 4 branch + gap cascodes, |         | (sub-ADC)   |
                 | clock buf,|         | 4 load pairs, 4 trims    |         +-------------+
CK --50R-------->| 2 boosted |         +--------------------------+
1 GHz, 50 %      | drivers   |             ^ G0-3, GL0-3, GD
      |          +-----------+   +---------+-----------+ EN[3:0] +------------------+
      +------------------------->| ibacs_r2_drv: flops, |<--------| ibacs_phase (SV) |<- RSTN
      |                          | blank, 5 windows,    |         | one-hot ring /4  |
      |                          | 13 boosted drivers   |-> PH0..3 (strobes to the sub-ADCs)
      +------------------------------------------------------------>| d_cosim / cells  |
ibacs_bias: mirrors, two ibacs_servo gain servos (VBL1, VBL2), restore levels VBC1, VBC2
```

OUTk holds its sample for 3 ns from the fall of PHk; a sub-ADC takes its strobe from PHk.

## 2. Results

Table 1 gives every row of the specification at the five corners (tt 1.2 V 27 C; ss 1.08 V
-40 C and 105 C; ff 1.32 V -40 C and 105 C), from one clean-clone run of `.ci/run` on this tree
(`signoff run` on `signoff/ibacs.toml` and `signoff/ibacs_r1.toml`). Rank-1 is simulated from
its extracted layout (capacitance only) and every other block from its schematic with estimated
wire loads; the whole-circuit benches run at reltol 1e-3 (`signoff/pending`, key reltol).
The run ended SIGNOFF OPEN for `ibacs` (every failure on the pending list) and SIGNOFF PASS for
`ibacs_r1`.

| row (limit) | tt | ss_cold | ss_hot | ff_cold | ff_hot | state |
|---|---|---|---|---|---|---|
| function_tt, worst of 128 samples (<= 1 LSB) | 0.46 | | | | | met |
| function (<= 1 LSB) | 0.46 | 0.32 | 0.66 | 0.47 | 0.32 | met |
| sfdr, 4 branches, 242 MHz (>= 42 dBc) | 39.1 | 42.00 | 42.06 | 40.0 | 41.6 | open |
| bandwidth, extracted Rank-1, 25 ohm (>= 1.0 GHz) | 2.57 | 2.33 | 1.62 | 3.43 | 2.86 | met |
| feedthrough, 480 MHz, extracted Rank-1 (<= -40 dB) | -60.4 | -65.6 | -64.9 | -57.2 | -57.2 | met |
| r1_feedthrough, Rank-1 alone, extracted (<= -40 dB) | -60.4 | -65.6 | -64.9 | -57.2 | -57.2 | met |
| gain drift from 27 C, 1.2 V (<= 6 %) | 0 | 3.1 | 21.1 | 12.1 | 13.1 | open |
| branch gain mismatch sigma, 30 seeds (<= 1.5 %) | 3.79 | | | | | open |
| device stress (<= 1.32 V) | 1.60 | 1.34 | 1.29 | 1.73 | 1.64 | open |
| servo phase margin (>= 60 deg) | 79.6 | 81.1 | 82.0 | 73.3 | 73.3 | met |
| power, clocks and logic cells included (<= 5 mW) | 4.45 mW | | | | | met |
| noise, track-mode estimate (stretch, <= 0.8 mVrms) | 1.35 | 1.08 | 1.47 | 1.22 | 1.73 | stretch, unmet |

sfdr at ss_cold is 41.9998 dBc, under its limit by 0.0002 dB. The stress bench splits its
figure between the IP's own devices (1.39 V tt, 1.27 ss_cold, 1.26 ss_hot, 1.50 ff_cold, 1.51
ff_hot) and the synthesised logic's kit flip-flops (1.60, 1.34, 1.29, 1.73, 1.64 V). The record
prints, at tt: chain gain 0.66, SNDR 38.8 dB, smallest window gap 307 ps and close-to-track
margin 188 ps at the transistor gates (ss_cold 486 and 321 ps, ff_cold 206 and 120 ps). It also
prints each rank's two stops at one close, from probe devices that copy the cascode's and the
load's terminal voltages; Table 2 gives the load's stop less the current's.

| stop gap, load less current (ps) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Rank-1 | -0.3 | -5.5 | -19.4 | -2.9 | -6.2 |
| Rank-2, branch 0 | 6.7 | 13.3 | 9.5 | 3.5 | 5.8 |

The planted faults (a servo Miller capacitor a hundredth of its size; a pair unit drawn with the
other side's nets) are caught by rows stability and the layout's LVS. The rows still open, each
with its analysis and recorded attempts, are in `signoff/pending` and doc/failures.md; the review
findings and the runs that cover them are in doc/design_review.rst. The blocks' short benches at
eight crossed corners (`make crossed`) all run and meet their rows there (doc/failures.md F25).

That CI run took 40 minutes on 8 cores and 285 core-minutes (mismatch 112, record 72, drift 53,
stress 30; longest run 17.8 minutes), over the 200 core-minute aim; `.ci/run` prints each bench's
runs, core-minutes and longest run after each verdict.

## 3. Rank-1 layout

`layout/ibacs_r1.py` draws `ibacs_r1` with its two boosted drivers from the kit's PCells
(`make layout`; picture `doc/plots/ibacs_r1_layout.png`, `make plots`), 45.0 um x 96.6 um. The
core sits at the bottom: the tail, the input pair in common centroid (ABBA), the sample and dummy
cascodes and the loads mirrored about one axis, and the hold capacitors on either side. The load
driver, the cascode driver and the clock buffer are rows above it, each coupling capacitor beside
its own driver. The cascodes carry split contacts: drain contacts on the top 40 % of each finger
and source contacts on the bottom 40 %, which cut the extracted output-to-pair-drain coupling
from 0.69 fF to 0.065 fF; with full-width contacts the hold feedthrough was -43.3 dB at tt.
`signoff run signoff/ibacs_r1.toml` checks the drawing (the kit's KLayout DRC, LVS, capacitance
extraction) and simulates `r1_hold`, Rank-1 alone and extracted, at the five corners; that run
ends SIGNOFF PASS (Table 1, row r1_feedthrough). The whole-circuit configuration simulates the
same extracted netlist.

## 4. Commands

    make record    # the main job: the whole circuit at typical (bench record at tt)
    make test      # the tests: measurement unit tests, then signoff run on each configuration

Both install the Python packages they import first (`make setup`, from `requirements.txt`).
`make test` runs `python3 -m pytest -q tests`, then `signoff run` on each configuration in
`signoff/`, prints each one's bench times, and prints `signoff/pending`, the open items with their
reasons. `make crossed` runs the blocks' short benches at the crossed corners of
`signoff/crossed/ibacs_crossed.toml` (not in CI). `benches/logic_smoke.sh` runs the phase logic
in both views (d_cosim and standard-cell transistors) and compares them; `benches/r2drv_tb.sp` is
the Rank-2 driver's own timing bench; `signoff sim signoff/ibacs.toml rank2` and `r2_hd3` time
Rank-2's stops and sweep its DC third harmonic, and `r1_hd3` sweeps Rank-1's. `.ci/run` installs what the project uses, builds
the logic and the layout from source and calls `make test`.

## 5. Tools

- `signoff`, the sign-off command of this machine, is required: it runs the benches at the
  specification's corners and judges every row. Its last line is the verdict, and only a last
  line `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure is on the pending list.
- ngspice 45 (with `vlnggen` and d_cosim), Verilator, Yosys with read_slang, KLayout with its
  Python module (`PYTHON_EXE`), Magic and netgen (used by `signoff`), Python 3 with numpy and
  pytest, and the IHP SG13G2 kit under `$PDK_ROOT`.

## 6. Repository

The folders hold the following.

| folder | what |
|---|---|
| `cells/` | one block a file, hand-written SPICE; `ibacs_top.sp` is the level above the leaves |
| `rtl/` | `ibacs_phase.sv` and its d_cosim wrapper |
| `benches/` | one deck (or command) a bench, named as in `signoff/ibacs.toml` |
| `ibacs/` | measurement code (record analysis, bandwidth, gains, skew, stress scan) |
| `layout/` | the script that draws the Rank-1 core, and its picture script |
| `tests/` | unit tests of the measurement code; `tests/cases/` their inputs; `tests/faults/` the planted faults |
| `tools/` | the generator of the logic's standard-cell netlist; the bench-time report |
| `signoff/` | `ibacs.toml` and `ibacs_r1.toml` with the locked limits files copied unchanged, `pending`; `crossed/` |
| `doc/` | `design_review.rst` (review findings and their runs), `failures.md` (design failures, cause and fix), `plots/` |
