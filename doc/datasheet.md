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

TABLE_TIMING

## 4. Operating corners

The specification's five corners are used throughout: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V,
-40 C, passives wcs), ss_hot (ss, 1.08 V, 105 C, wcs), ff_cold (ff, 1.32 V, -40 C, bcs) and ff_hot
(ff, 1.32 V, 105 C, bcs). The blocks' short benches were also run at eight crossings of process,
supply, temperature and passives (`make crossed`, outside CI).

## 5. Characteristics

Table 3 gives every row of the specification at the five corners. RUN_SENTENCE Rank-1 is
simulated from its extracted layout (capacitance only) and every other block from its schematic
with estimated wire loads. The model rows compare the real-number model, its parameters taken from
block runs at the same corner, with the transistors.

TABLE_ROWS

The rows that are not met are listed with their analysis and attempts in `signoff/pending` and
in the project's failure notes (doc/failures.md).

## 6. Power, noise and area

TABLE_POWER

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
gains at the corner's supply and temperature (row gain_drift). Table 5 gives the step and range.

TABLE_TRIM

## 8. Real-number model

`model/ibacs_model.sv` is a timed real-number model of the whole track-and-hold around the real
phase logic: per-branch gain and offset, one-pole settling of each rank, a cubic term for each
rank, hold feedthrough and input-referred noise from a seeded generator. Its parameters are read
from a file that the model bench writes from block runs at each corner. Records too long for CI
run on the model as make targets (`make model-linearity`, `model-spectrum`, `model-trim`).

TABLE_MODEL

## 9. Phase logic

TABLE_LOGIC

## 10. Layout

The Rank-1 core and its two boosted drivers are drawn by `layout/ibacs_r1.py` from the kit's
PCells, 45.0 um x 96.6 um (4346 um2). The input pair is a common-centroid ABBA row, the sample and
dummy cascodes and the loads are mirrored about one axis, and the cascodes carry split source and
drain contacts (drain contacts on the top 40 % of each finger, source contacts on the bottom
40 %), which cut the extracted output-to-pair-drain coupling from 0.69 fF to 0.065 fF. The
drawing passes the kit's KLayout DRC with zero errors and LVS against `cells/ibacs_r1.sp`.

![Rank-1 layout](plots/ibacs_r1_layout.png)

## 11. Plots

PLOTS
