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
| smallest gap between two windows (ps) | 312 | 491 | 487 | 208 | 232 |
| window close to Rank-1's return to track (ps) | 189 | 320 | 314 | 119 | 136 |
| Rank-1, load stop less current stop (ps) | 1.6 | -4.3 | -19.8 | -2.1 | -6.9 |
| Rank-2 branch 0, load stop less current stop (ps) | 9.2 | 15.5 | 12.7 | 5.5 | 7.2 |

Both ranks' stops are measured at the first close past 100 ns from probe devices that copy the
cascode's and the load's terminal voltages (10 % of their track levels). The specification's
aim of one stop a rank (within 2 ps) is not met at every corner; the held-gain budget that
replaces it is open (`signoff/pending`, held_gain_budget). All figures in this table come from
bench `record` in the clean-clone run of `.ci/run` on commit d67cceb (`signoff run` on
`signoff/ibacs.toml` and `signoff/ibacs_r1.toml`, which ended SIGNOFF OPEN and SIGNOFF PASS).

## 4. Operating corners

The specification's five corners are used throughout: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V,
-40 C, passives wcs), ss_hot (ss, 1.08 V, 105 C, wcs), ff_cold (ff, 1.32 V, -40 C, bcs) and ff_hot
(ff, 1.32 V, 105 C, bcs). The blocks' short benches were also run at eight crossings of process,
supply, temperature and passives (`make crossed`, outside CI, on commit ac840ac), where each ran
and met its rows (doc/failures.md F25).

## 5. Characteristics

Table 3 gives every row of the specification, and the project's rows model_trim and stress_own,
at the five corners, from the clean-clone run of `.ci/run` on commit d67cceb (`signoff run` on
`signoff/ibacs.toml` and `signoff/ibacs_r1.toml`, which ended SIGNOFF OPEN and SIGNOFF PASS).
Rank-1 is simulated from its extracted layout (capacitance only) and every other block from its
schematic with estimated wire loads. The model rows compare the real-number model, its
parameters taken from block runs at the same corner, with the transistors.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | from |
|---|---|---|---|---|---|---|---|
| function, tt only (function_tt) | <= 1 LSB | 0.39 |  |  |  |  | schematic, Rank-1 extracted |
| function, worst of 128 samples (function) | <= 1 LSB | 0.39 | 0.65 | 0.57 | 0.33 | 0.26 | schematic, Rank-1 extracted |
| SFDR, 4 branches, 242 MHz, 400 mVpp (sfdr) | >= 42 dBc | 39.26 | 42.45 | 42.36 | 40.20 | 42.59 | schematic, Rank-1 extracted |
| tracking bandwidth, 25 ohm source (bandwidth) | >= 1.0 GHz | 2.58 | 2.38 | 1.77 | 3.45 | 2.86 | Rank-1 extracted |
| hold feedthrough, 480 MHz (feedthrough) | <= -40 dB | -60.4 | -65.6 | -64.9 | -57.3 | -57.2 | Rank-1 extracted |
| hold feedthrough, Rank-1 alone (r1_feedthrough) | <= -40 dB | -60.4 | -65.6 | -64.9 | -57.3 | -57.2 | Rank-1 extracted |
| gain drift from 27 C, 1.2 V (gain_drift) | <= 6 % | 0.0 | 3.2 | 21.6 | 11.0 | 11.7 | schematic, Rank-1 extracted |
| branch gain mismatch sigma, 30 seeds (gain_mismatch) | <= 1.5 % | 4.04 |  |  |  |  | schematic, Rank-1 extracted |
| largest device voltage (stress) | <= 1.32 V | 1.58 | 1.36 | 1.31 | 1.71 | 1.62 | schematic, Rank-1 extracted |
| largest voltage of the IP's own devices, 1.08 V corners (stress_own) | <= 1.32 V |  | 1.29 | 1.28 |  |  | schematic, Rank-1 extracted |
| gain-servo phase margin (stability) | >= 60 deg | 76.6 | 77.2 | 79.7 | 72.5 | 73.3 | schematic |
| power, clocks and logic cells included (power) | <= 5 mW | 4.63 |  |  |  |  | schematic, Rank-1 extracted |
| model against transistors, worst branch gain (model_gain) | <= 2 % | 0.33 | 0.07 | 0.54 | 0.27 | 0.17 | model against schematic, Rank-1 extracted |
| model against transistors, branch 0 at trim codes 0 and 31 (model_trim) | <= 2 % | 0.78 | 0.28 | 0.71 | 0.97 | 1.05 | model against schematic, Rank-1 extracted |
| input-referred noise, estimate (stretch) (noise) | <= 0.8 mVrms | 1.33 | 1.08 | 1.48 | 1.20 | 1.69 | schematic, Rank-1 extracted |
| model SNDR at 480 MHz (stretch) (model_sndr) | >= 33 dB | 38.2 | 40.0 | 39.0 | 39.3 | 37.9 | model |

Four rows are not met: sfdr at tt and ff_cold, gain_drift at ss_hot, ff_cold and ff_hot,
gain_mismatch, and stress at every corner but ss_hot. Each stands in `signoff/pending` with its
analysis and recorded attempts (failure notes F15, F20, F21 and F24). The stress figure is set
by the kit's flip-flops in the synthesised logic (1.71 V at ff_cold). The IP's own devices,
whose worst is in Rank-1 at every corner, reach 1.39 V at tt, 1.29 V at ss_cold, 1.28 V at
ss_hot, 1.50 V at ff_cold and 1.51 V at ff_hot; the project's row stress_own holds them to
1.32 V at the two 1.08 V corners.

## 6. Power, noise and area

Table 4 gives the held chain gain and the SNDR of the same records. Power is 4.63 mW at tt
(bench power, clocks and the logic's standard cells included, mean over whole 4 ns frames), and
the drawn Rank-1 core takes 4346 um2 (Section 10).

| quantity | tt | ss_cold | ss_hot | ff_cold | ff_hot | from |
|---|---|---|---|---|---|---|
| chain gain, held, 242 MHz | 0.651 | 0.555 | 0.687 | 0.635 | 0.633 | schematic, Rank-1 extracted |
| SNDR, 128 samples, 242 MHz (dB) | 39.2 | 42.1 | 41.7 | 40.2 | 42.5 | schematic, Rank-1 extracted |

The noise figure is an estimate: ngspice has no periodic noise analysis, so the bench integrates
the output noise of each rank from .noise in track mode and refers it to the input through the
ranks' gains.

## 7. Gain trim

Each branch has a 5-bit binary current DAC of 31 equal units (bit k is 2^k of them, 3.3 uA
each at tt). Every unit's gate is tied to NB2 and its source is switched. From the opening of
the branch's window until PHk falls, just after the close, the units of the set bits conduct
into Rank-2's tail while a dummy unit for each clear bit conducts into VDD, so every window
draws the same charge from NB2 whatever the four codes. Code 16 is nominal. The held gain moves
by nearly the same step at every code (the mean steps below and above code 16 differ by 3 to
9 %, Table 5), and a branch's code moves the other branches' gains by at most 0.11 % over its
whole range (bench trim at the five corners, Rank-2 alone on the schematic, commit d67cceb).

The trim is found once, at 27 C and 1.2 V, at the part's own process, and kept at every supply
and temperature:

1. Hold every branch at code 16 and apply +100 mV and then -100 mV differential DC at the input.
   Read each branch 1.5 ns after its PHk falls; the branch gain is the difference of the two held
   differential outputs over 200 mV.
2. If a branch is more than half a step from the four-branch mean, repeat at code 20 to find each
   branch's step, one fourth of its gain's change.
3. Set code k to 16 + round((mean - gain k) / step k), limited to 0..31, and check with a third
   read.

Because the step changes little with the code, one pass leaves each branch within about half a
step of the mean. On three fixed mismatch seeds at tt the branches stood 0.56, 0.47 and 0.62 %
apart (largest less smallest) after it, with codes 18/16/13/17, 20/25/17/3 and 15/20/20/10 and
steps of 0.44 to 0.58 % (`make trim-seeds` on commit d67cceb, Rank-1 extracted, the rest
schematic). A branch whose gain lies beyond the trim's range stops at code 0 or 31.

The drift bench runs exactly this procedure at every corner's process and then measures the
gains at the corner's supply and temperature (row gain_drift). Table 5 gives the step and the
range at each corner, the codes found and the drift, from the clean-clone run on commit
d67cceb. With no mismatch every branch keeps code 16, so the drift in the table is the drift of
the trimmed part.

| quantity | tt | ss_cold | ss_hot | ff_cold | ff_hot | from |
|---|---|---|---|---|---|---|
| trim step, branch 0, code 16 to 20, a code (%) | 0.535 | 0.292 | 0.454 | 0.589 | 0.739 | bench model, schematic, Rank-1 extracted |
| branch 0 at code 0, from code 16 (%) | -8.13 | -4.46 | -7.10 | -8.79 | -11.03 | bench model, schematic, Rank-1 extracted |
| branch 0 at code 31, from code 16 (%) | +8.13 | +4.31 | +6.85 | +8.95 | +11.25 | bench model, schematic, Rank-1 extracted |
| model against circuit at codes 0 and 31, the worse (%) | 0.78 | 0.28 | 0.71 | 0.97 | 1.05 | bench model (row model_trim) |
| codes found at 27 C, 1.2 V, branches 0 to 3 | 16/16/16/16 | 16/16/16/16 | 16/16/16/16 | 16/16/16/16 | 16/16/16/16 | bench drift, no mismatch |
| gain drift after trim (%) | 0.0 | 3.2 | 21.6 | 11.0 | 11.7 | bench drift, schematic, Rank-1 extracted |

The step is read in hold as step 2 reads it. It moves with the corner, from 0.29 % a code at
ss_cold to 0.74 % at ff_hot (0.54 % at tt), because the 0.15u/0.26u unit does not track the
13.7u/0.5u tail (doc/failures.md F33). A part trimmed n codes from 16 at 27 C and 1.2 V therefore
carries an extra gain change of n times the step's change at another supply and temperature.

## 8. Real-number model

`model/ibacs_model.sv` is a timed real-number model of the whole track-and-hold around the real
phase logic: per-branch gain and offset, one-pole settling of each rank, a cubic term for each
rank, hold feedthrough and input-referred noise from a seeded generator. Its parameters are read
from a file that the model bench writes from block runs at each corner. Records too long for CI
run on the model as make targets (`make model-linearity`, `model-spectrum`, `model-trim`).

Table 6 gives the model's parameters as the bench `model` extracted them at each corner in the
same run (Rank-1 extracted, the rest schematic). The model's worst branch gain is within 0.07 to
0.54 % of the transistors (Table 3, row model_gain).

| parameter | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Rank-1 held gain (r1_gain) | 0.766 | 0.632 | 0.778 | 0.769 | 0.803 |
| Rank-1 time constant (ps) (r1_tau_ps) | 57 | 66 | 78 | 47 | 55 |
| Rank-1 cubic term (1/V2) (r1_a3) | 0.99 | 0.99 | 0.51 | 0.92 | 0.60 |
| Rank-1 feedthrough (r1_feedthrough) | 7.81e-04 | 4.87e-04 | 4.92e-04 | 9.83e-04 | 9.70e-04 |
| Rank-2 branch 0 held gain (r2_gain0) | 0.877 | 0.894 | 0.902 | 0.846 | 0.802 |
| Rank-2 time constant (ps) (r2_tau_ps) | 120 | 151 | 170 | 95 | 107 |
| Rank-2 cubic term (1/V2) (r2_a3) | -0.383 | -1.420 | -0.405 | -0.515 | -0.633 |
| Rank-2 trim step, a code (%) (r2_trim_step_pct) | 0.535 | 0.292 | 0.454 | 0.589 | 0.739 |
| input-referred noise (mVrms) (noise_vin_rms_mv) | 1.33 | 1.08 | 1.48 | 1.20 | 1.69 |

The long records on the model, with the tt parameter file of the same run, give an INL of
0.47 LSB on each branch and 0.48 LSB interleaved (`make model-linearity`), and an SNDR of 38.1 dB
with an SFDR of 42.1 dBc at 240 MHz and 38.4 dB and 43.0 dBc at 480 MHz over 4096 samples
(`make model-spectrum`). The model's SFDR at 240 MHz is 2.8 dB above the transistors' (39.3 dBc),
because its cubic terms come from static sweeps and miss the held transfer's dynamic part. Its
trim spans -8.56 % (code 0) to +8.03 % (code 31) around code 16 on each branch, 0.535 % a code
(`make model-trim`), against -8.13 % and +8.13 % on the whole circuit (Table 5).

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
