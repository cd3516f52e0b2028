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

RESULTS_TABLE

## Commands

    make record    # the main job: the whole circuit at typical (bench record at tt)
    make test      # the tests: measurement unit tests, then signoff run on each configuration

`make test` runs `python3 -m pytest -q tests` and then `signoff run` on `signoff/ibacs.toml`,
and prints `signoff/pending`, the open items with their reasons. `.ci/run` installs what the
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
| `signoff/` | `ibacs.toml`, `ibacs.limits.toml` (the locked specification, unchanged), `pending` |
| `docs/` | `failures.md` (design failures, cause and fix), `review.md` (review findings and their tests) |
