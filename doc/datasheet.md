# IBACS: 1 GS/s two-rank track-and-hold on IHP SG13G2

## 1. Description

IBACS is the front end of a 6-bit wireline receiver ADC. It samples a differential input at
1 GS/s and hands four interleaved held samples, each held for 3 ns, to four SAR sub-ADCs running
at 250 MS/s. Rank-1 is a cascode sampler whose sampling switch is merged into its buffer: the
cascodes and PMOS triode loads of a telescopic stage are switched by AC-coupled boosted gate
drivers, so no series switch stands between the signal and the held node (Design Techniques for
50GS/s ADC, Sections III and V.A). Rank-2 is a four-way cascode demultiplexer built the same way,
with a gap cascode that takes the tail current between windows and a 5-bit gain trim in every
branch. A replica servo in each rank holds its gain to a resistor ratio over supply and
temperature. A SystemVerilog ring makes the four phases. Every analog block is hand-written SPICE
on the kit's sg13_lv devices, rppd resistors and cap_cmim capacitors.

```
INP,INN --> ibacs_r1 --V1P,V1N--> ibacs_r2 --OUTkP,OUTkN--> sub-ADC k (ibacs_cload), k = 0..3
CK ------> (sampler, clock     (input pair, 4 branch and
            buffer, 2 boosted   1 gap cascode pairs, 4 load
            drivers)            pairs, 4 trim DACs)
   |                                 ^ G0-3, GL0-3, GD
   +--> ibacs_phase (SV ring /4) --EN--> ibacs_r2_drv (retiming flops, blank,
                                          5 windows, 13 boosted drivers) --> PH0..3
IREF --> ibacs_bias (mirrors, two gain servos VBL1 and VBL2, restore levels VBC1 and VBC2)
```

## 2. Ports

Table 1 lists the ports of `ibacs_top` and their levels.

| port | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | single supply |
| INP, INN | input | 1.0 V common mode, 400 mVpp differential full scale | signal, driven through 25 ohm a side in the benches |
| CK | input | 0 to VDD, 1 GHz, 50 % duty, 40 ps edges | sample clock, Rank-1 samples on its fall |
| RSTN | input | CMOS, active low | parks every boosted driver and both servos; the clock starts and stops only in reset |
| IREF | input | 50 uA into the pin | reference current for every bias |
| TRIMk_0..TRIMk_4 | input | CMOS, static | gain-trim code of branch k, bit 0 the least significant, code 16 nominal |
| OUTkP, OUTkN | output | common mode near VDD - 0.12 V | held sample of branch k, loaded by a 136 fF CDAC a side |
| PHk | output | CMOS, 30 fF load | high while branch k tracks, the sub-ADC's strobe |

## 3. Timing

Rank-1 tracks while CK is high and holds from the fall of CK. The phase ring advances on every
rise of CK and sends its one-hot enables one period early. Rank-2's driver retimes them on the
next CK rise with transistor flops, opens window k after a blank of about 1.6 flop delays
(263 ps at tt, 415 ps at ss_hot) and closes it on the following CK rise, inside Rank-1's hold.
Branch k therefore tracks Rank-1's held sample for the last part of one period and holds it for
the next three. PHk is high while window k is open and falls only after the branch's cascode
gate has fallen, so OUTk is valid from the fall of PHk for 3 ns. The benches read OUTk 1.5 ns
after PHk falls.

Table 2 gives the timing margins that the record bench prints at the transistor gates.

| margin | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| smallest gap between two windows (ps) | 307 | 485 | 481 | 206 | 231 |
| window close to Rank-1's return to track (ps) | 188 | 320 | 314 | 120 | 138 |
| Rank-1, load stop less current stop (ps) | 1.6 | -4.3 | -19.8 | -2.1 | -7.2 |
| Rank-2 branch 0, load stop less current stop (ps) | 7.3 | 13.8 | 10.4 | 3.8 | 5.8 |

Both ranks' stops are measured at the first close past 100 ns from probe devices that copy the
cascode's and the load's terminal voltages (10 % of their track levels). The specification's
aim of one stop a rank (within 2 ps) is not met at every corner (`signoff/pending`, rank_stops).
All figures in this table come from bench `record` in the clean-clone run of `.ci/run` on commit
f274460 (`signoff run` on `signoff/ibacs.toml` and `signoff/ibacs_r1.toml`, which ended SIGNOFF
OPEN and SIGNOFF PASS).

## 4. Operating corners

The specification's five corners are used throughout: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V,
-40 C, passives wcs), ss_hot (ss, 1.08 V, 105 C, wcs), ff_cold (ff, 1.32 V, -40 C, bcs) and ff_hot
(ff, 1.32 V, 105 C, bcs). The blocks' short benches were also run at eight crossings of process,
supply, temperature and passives (`make crossed`, outside CI, on commit ac840ac), where each ran
and met its rows (doc/failures.md F25).

## 5. Characteristics

Table 3 gives every row of the specification at the five corners, from the clean-clone run of
`.ci/run` on commit f274460 (`signoff run` on `signoff/ibacs.toml` and `signoff/ibacs_r1.toml`,
which ended SIGNOFF OPEN and SIGNOFF PASS). Rank-1 is
simulated from its extracted layout (capacitance only) and every other block from its schematic
with estimated wire loads. The model rows compare the real-number model, its parameters taken from
block runs at the same corner, with the transistors.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | from |
|---|---|---|---|---|---|---|---|
| function, tt only (function_tt) | <= 1 LSB | 0.41 |  |  |  |  | schematic, Rank-1 extracted |
| function, worst of 128 samples (function) | <= 1 LSB | 0.41 | 0.39 | 0.67 | 0.33 | 0.27 | schematic, Rank-1 extracted |
| SFDR, 4 branches, 242 MHz, 400 mVpp (sfdr) | >= 42 dBc | 38.92 | 41.59 | 42.13 | 40.05 | 42.36 | schematic, Rank-1 extracted |
| tracking bandwidth, 25 ohm source (bandwidth) | >= 1.0 GHz | 2.58 | 2.39 | 1.77 | 3.43 | 2.86 | Rank-1 extracted |
| hold feedthrough, 480 MHz (feedthrough) | <= -40 dB | -60.4 | -65.6 | -64.9 | -57.2 | -57.2 | Rank-1 extracted |
| hold feedthrough, Rank-1 alone (r1_feedthrough) | <= -40 dB | -60.4 | -65.6 | -64.9 | -57.2 | -57.2 | Rank-1 extracted |
| gain drift from 27 C, 1.2 V (gain_drift) | <= 6 % | 0.0 | 4.0 | 20.7 | 10.0 | 11.8 | schematic, Rank-1 extracted |
| branch gain mismatch sigma, 30 seeds (gain_mismatch) | <= 1.5 % | 3.87 |  |  |  |  | schematic, Rank-1 extracted |
| largest device voltage (stress) | <= 1.32 V | 1.60 | 1.34 | 1.29 | 1.73 | 1.64 | schematic, Rank-1 extracted |
| gain-servo phase margin (stability) | >= 60 deg | 79.6 | 81.1 | 82.0 | 73.3 | 73.3 | schematic |
| power, clocks and logic cells included (power) | <= 5 mW | 4.45 |  |  |  |  | schematic, Rank-1 extracted |
| model against transistors, worst branch gain (model_gain) | <= 2 % | 0.38 | 0.05 | 0.47 | 0.32 | 0.24 | model against schematic, Rank-1 extracted |
| input-referred noise, estimate (stretch) (noise) | <= 0.8 mVrms | 1.34 | 1.08 | 1.47 | 1.22 | 1.73 | schematic, Rank-1 extracted |
| model SNDR at 480 MHz (stretch) (model_sndr) | >= 33 dB | 37.9 | 40.6 | 39.2 | 38.8 | 37.7 | model |

Four rows are not met: sfdr at tt, ss_cold and ff_cold, gain_drift at ss_hot, ff_cold and
ff_hot, gain_mismatch, and stress at every corner but ss_hot. Each stands in `signoff/pending`
with its analysis and recorded attempts (failure notes F15, F20, F21 and F24). The stress figure
is set by the kit's flip-flops in the synthesised logic (1.73 V at ff_cold); the IP's own
devices reach 1.39 V at tt and 1.50 to 1.51 V at ff.

## 6. Power, noise and area

Table 4 gives the held chain gain and the SNDR of the same records. Power is 4.45 mW at tt
(bench power, clocks and the logic's standard cells included, mean over whole 4 ns frames), and
the drawn Rank-1 core takes 4346 um2 (Section 10).

| quantity | tt | ss_cold | ss_hot | ff_cold | ff_hot | from |
|---|---|---|---|---|---|---|
| chain gain, held, 242 MHz | 0.648 | 0.536 | 0.670 | 0.633 | 0.624 | schematic, Rank-1 extracted |
| SNDR, 128 samples, 242 MHz (dB) | 38.9 | 41.4 | 41.3 | 40.0 | 42.3 | schematic, Rank-1 extracted |

The noise figure is an estimate: ngspice has no periodic noise analysis, so the bench integrates
the output noise of each rank from .noise in track mode and refers it to the input through the
ranks' gains.

## 7. Gain trim

Each branch has a 5-bit binary current DAC whose units join Rank-2's tail only while that
branch's window is open (7.2 uA a unit at tt, NB2's density). Code 16 is nominal. The trim is
found once, at 27 C and 1.2 V, at the part's own process, and kept at every supply and
temperature:

1. Hold every branch at code 16 and apply +100 mV and then -100 mV differential DC at the input.
   Read each branch 1.5 ns after its PHk falls; the branch gain is the difference of the two held
   differential outputs over 200 mV.
2. If a branch is more than half a step from the four-branch mean, repeat at code 20 to find each
   branch's step.
3. Set code k to 16 + round((mean - gain k) / step k), limited to 0..31, and check with a third
   read.

The drift bench runs exactly this procedure at every corner's process and then measures the
gains at the corner's supply and temperature (row gain_drift). Table 5 gives the step at each
corner and the codes found. With no mismatch every branch keeps code 16, so the drift in the
table is the drift of the trimmed part.

| quantity | tt | ss_cold | ss_hot | ff_cold | ff_hot | from |
|---|---|---|---|---|---|---|
| trim step, branch 0, code 16 to 17 (%) | 0.532 | 0.375 | 0.576 | 0.611 | 0.697 | bench model, schematic |
| codes found at 27 C, 1.2 V, branches 0 to 3 | 16/16/16/16 | 16/16/16/16 | 16/16/16/16 | 16/16/16/16 | 16/16/16/16 | bench drift, schematic, no mismatch |
| gain drift after trim (%) | 0.0 | 4.0 | 20.7 | 10.0 | 11.8 | bench drift, schematic, Rank-1 extracted |

The range comes from the model with the tt parameters of the same run (`make model-trim`): a
step of 0.532 to 0.533 % over the four branches and a range of -8.52 % (code 0) to +7.99 %
(code 31) around code 16, against the 3.87 % mismatch sigma of Table 3.

## 8. Real-number model

`model/ibacs_model.sv` is a timed real-number model of the whole track-and-hold around the real
phase logic: per-branch gain and offset, one-pole settling of each rank, a cubic term for each
rank, hold feedthrough and input-referred noise from a seeded generator. Its parameters are read
from a file that the model bench writes from block runs at each corner. Records too long for CI
run on the model as make targets (`make model-linearity`, `model-spectrum`, `model-trim`).

Table 6 gives the model's parameters as the bench `model` extracted them at each corner in the
same run (Rank-1 extracted, the rest schematic). The model's worst branch gain is within 0.05 to
0.47 % of the transistors (Table 3, row model_gain).

| parameter | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Rank-1 held gain (r1_gain) | 0.766 | 0.632 | 0.778 | 0.769 | 0.803 |
| Rank-1 time constant (ps) (r1_tau_ps) | 57 | 65 | 78 | 47 | 55 |
| Rank-1 cubic term (1/V2) (r1_a3) | 0.99 | 0.99 | 0.51 | 0.92 | 0.60 |
| Rank-1 feedthrough (r1_feedthrough) | 7.81e-04 | 4.87e-04 | 4.92e-04 | 9.84e-04 | 9.70e-04 |
| Rank-2 branch 0 held gain (r2_gain0) | 0.873 | 0.869 | 0.878 | 0.844 | 0.789 |
| Rank-2 time constant (ps) (r2_tau_ps) | 113 | 150 | 169 | 88 | 98 |
| Rank-2 cubic term (1/V2) (r2_a3) | -0.281 | -1.437 | -0.473 | -0.369 | -0.615 |
| input-referred noise (mVrms) (noise_vin_rms_mv) | 1.34 | 1.08 | 1.47 | 1.22 | 1.73 |

The long records on the model, with the tt parameter file of the same run, give an INL of
0.50 LSB on each branch and 0.51 LSB interleaved (`make model-linearity`), and an SNDR of 37.8 dB
with an SFDR of 41.5 dBc at 240 MHz and 38.1 dB and 42.3 dBc at 480 MHz over 4096 samples
(`make model-spectrum`). The model's SFDR at 240 MHz is 2.6 dB above the transistors' (38.9 dBc),
because its cubic terms come from static sweeps and miss the held transfer's dynamic part.

## 9. Phase logic

`rtl/ibacs_phase.sv` is a self-correcting one-hot ring of four flops with a two-flop reset
synchroniser. RSTN asserts asynchronously and is released on a CK rise; a lost or doubled bit
returns to the legal cycle within three CK edges. Its Verilator bench (`benches/logic_tb.sv`)
drives the real-number model around the ring and checks the windows (one-hot, 25 %, no overlap,
order, alignment to CK), each branch's held output against the model's gain, reset released at
20 instants across one period, and every one of the 16 ring states forced for one edge. The
reset test in Icarus starts with every flop unknown and counts unknown outputs after reset, on
the RTL and on the synthesised gate netlist with the kit's cell models. The flow script
(`flow/run.py`) takes the ring through the kit's stock OpenROAD flow on sg13g2_stdcell at the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5 % derate. Its SDC bounds CK to
EN by one period less the retiming flop's setup, taken as 100 ps, holds EN for 100 ps after the
CK rise, and treats RSTN as asynchronous into the synchroniser. Table 7 gives the figures.

| row | limit | figure | from |
|---|---|---|---|
| logic bench failures (logic_bench) | 0 | 0 | RTL in Verilator around the model |
| unknown outputs after reset (logic_reset) | 0 | 0 | RTL and gate netlist in Icarus |
| worst setup slack, slow and fast, 5 % derate (flow_setup) | 0 ns or more | 0.082 ns | routed logic, OpenROAD |
| worst hold slack, slow and fast, 5 % derate (flow_hold) | 0 ns or more | 0.114 ns | routed logic, OpenROAD |
| detailed-route violations (flow_route) | 0 | 0 | routed logic, OpenROAD |

## 10. Layout

The Rank-1 core and its two boosted drivers are drawn by `layout/ibacs_r1.py` from the kit's
PCells, 45.0 um x 96.6 um (4346 um2). The input pair is a common-centroid ABBA row, the sample and
dummy cascodes and the loads are mirrored about one axis, and the cascodes carry split source and
drain contacts (drain contacts on the top 40 % of each finger, source contacts on the bottom
40 %), which cut the extracted output-to-pair-drain coupling from 0.69 fF to 0.065 fF. The
drawing passes the kit's KLayout DRC with zero errors and LVS against `cells/ibacs_r1.sp`.

![Rank-1 layout](plots/ibacs_r1_layout.png)

## 11. Plots

The curves come from the same run (`make datasheet-plots RUN=... WORST=ff_cold`). The
tracking response is the held samples' amplitude at the five tones of bench bw, relative to its
one-pole fit at DC.

![Tracking response](plots/tracking.png)

The held-sample spectra are the 128 samples of bench record at tt, the worst corner for sfdr,
and at ff_cold, the worst of the others.

![Spectrum at tt](plots/spectrum_tt.png)

![Spectrum at ff_cold](plots/spectrum_ff_cold.png)

The branch gains over the 30 mismatch seeds of bench mismatch are shown before trim, each less
its seed's four-branch mean.

![Branch gains over the mismatch seeds](plots/branch_gains.png)
