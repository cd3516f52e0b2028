* ibacs_r2: Rank-2, the four-way cascode demultiplexer.
*
* One NMOS input pair on Rank-1's outputs; five cascode pairs on its drains: four branches and
* one gap branch (on whenever no window is open); four PMOS triode load pairs restored to VBL2,
* each loaded by a sub-ADC (ibacs_cload). A branch's cascodes (Gk) and loads (GLk) are on only
* during its window; outside it the load gate sits above VDD and the output holds for 3 ns.
* Output pole: tau2 = R_load * (C_sub-ADC + C_d) = 340 ohm * 170 fF, about 60 ps at tt.
* Gain: A2 = gm,pair * R_load, held at 0.85 by the Rank-2 servo through VBL2 (review R3).
* Gain trim, a 5-bit binary current DAC a branch (code 16 nominal; step about 0.5 % of gain,
* range about +-8 %, review R6): each unit is a single device from TAIL to VSS, switched at its
* gate, joining the tail only while its branch's window is open (PHk high): under the pair only
* one device stands in any current path (R5). Units are 0.15u/0.26u, mirrored from NB2's diode.
* TRIMk_b are static pins (bit 0 the least significant).
.subckt ibacs_r2 VDD VSS VIP VIN OUT0P OUT0N OUT1P OUT1N OUT2P OUT2N OUT3P OUT3N G0 G1 G2 G3 GL0 GL1 GL2 GL3 GD NB2
+ TRIM0_0 TRIM0_1 TRIM0_2 TRIM0_3 TRIM0_4 TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3 TRIM1_4
+ TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3 TRIM2_4 TRIM3_0 TRIM3_1 TRIM3_2 TRIM3_3 TRIM3_4 PH0 PH1 PH2 PH3
XMt TAIL NB2 VSS VSS sg13_lv_nmos w=27.4u l=0.5u ng=8 ad=5.206p as=6.234p pd=30.44u ps=37.89u  $ main tail, 0.685 mA: 0.8 mA at trim code 16 with the units; one wide device, the only one under the pair (headroom at ss_cold, review finding R5)
XM1 D1 VIP TAIL VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u  $ input pair: Rank-1's pair at twice the current, same density, so the same HD3 sweet spot near gain 0.85
XM2 D2 VIN TAIL VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMcg1 VDD GD D1 VSS sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u  $ gap cascodes, as the branch cascodes: GD boosted like Gk, so the hand-off is a mid-swing crossing of Gk and GD
XMcg2 VDD GD D2 VSS sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
* branch 0
XMc01 OUT0N G0 D1 VSS sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u  $ branch 0 cascodes: on during window 0 only (G0 boosted above VDD)
XMc02 OUT0P G0 D2 VSS sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
XMl01a OUT0N GL0 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ branch 0 triode loads, two instances a side (the kit draws a length error per instance, R9): about 340 ohm a side at VBL2; off outside the window
XMl01b OUT0N GL0 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMl02a OUT0P GL0 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMl02b OUT0P GL0 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMp0i PB0 PH0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ window 0 trim line NBG0: NB2 while PH0 is high, VSS otherwise
XMp0j PB0 PH0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMg0n NBG0 PH0 NB2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ pass gate from NB2
XMg0p NBG0 PB0 NB2 VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMg0d NBG0 PB0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ pull-down outside the window: the units leave the tail
XMu00 TAIL UG00 VSS VSS sg13_lv_nmos w=0.15u l=0.26u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ trim unit, bit 0: 1 x 7.2 uA (0.15u/0.26u at NB2's density); gain step about 0.5 % a unit
XMi00n TB00 TRIM0_0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ static bit inverter
XMi00p TB00 TRIM0_0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMs00n UG00 TRIM0_0 NBG0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ bit switch: the unit's gate follows NBG0 when the bit is set
XMs00p UG00 TB00 NBG0 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMs00d UG00 TB00 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ held off when the bit is clear
XMu01 TAIL UG01 VSS VSS sg13_lv_nmos w=0.3u l=0.26u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ trim unit, bit 1: 2 x 7.2 uA (0.15u/0.26u at NB2's density); gain step about 0.5 % a unit
XMi01n TB01 TRIM0_1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ static bit inverter
XMi01p TB01 TRIM0_1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMs01n UG01 TRIM0_1 NBG0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ bit switch: the unit's gate follows NBG0 when the bit is set
XMs01p UG01 TB01 NBG0 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMs01d UG01 TB01 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ held off when the bit is clear
XMu02 TAIL UG02 VSS VSS sg13_lv_nmos w=0.6u l=0.26u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ trim unit, bit 2: 4 x 7.2 uA (0.15u/0.26u at NB2's density); gain step about 0.5 % a unit
XMi02n TB02 TRIM0_2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ static bit inverter
XMi02p TB02 TRIM0_2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMs02n UG02 TRIM0_2 NBG0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ bit switch: the unit's gate follows NBG0 when the bit is set
XMs02p UG02 TB02 NBG0 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMs02d UG02 TB02 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ held off when the bit is clear
XMu03 TAIL UG03 VSS VSS sg13_lv_nmos w=1.2u l=0.26u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u  $ trim unit, bit 3: 8 x 7.2 uA (0.15u/0.26u at NB2's density); gain step about 0.5 % a unit
XMi03n TB03 TRIM0_3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ static bit inverter
XMi03p TB03 TRIM0_3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMs03n UG03 TRIM0_3 NBG0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ bit switch: the unit's gate follows NBG0 when the bit is set
XMs03p UG03 TB03 NBG0 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMs03d UG03 TB03 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ held off when the bit is clear
XMu04 TAIL UG04 VSS VSS sg13_lv_nmos w=2.4u l=0.26u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u  $ trim unit, bit 4: 16 x 7.2 uA (0.15u/0.26u at NB2's density); gain step about 0.5 % a unit
XMi04n TB04 TRIM0_4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ static bit inverter
XMi04p TB04 TRIM0_4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMs04n UG04 TRIM0_4 NBG0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ bit switch: the unit's gate follows NBG0 when the bit is set
XMs04p UG04 TB04 NBG0 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMs04d UG04 TB04 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ held off when the bit is clear
* branch 1
XMc11 OUT1N G1 D1 VSS sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
XMc12 OUT1P G1 D2 VSS sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
XMl11a OUT1N GL1 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMl11b OUT1N GL1 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMl12a OUT1P GL1 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMl12b OUT1P GL1 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMp1i PB1 PH1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMp1j PB1 PH1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMg1n NBG1 PH1 NB2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMg1p NBG1 PB1 NB2 VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMg1d NBG1 PB1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu10 TAIL UG10 VSS VSS sg13_lv_nmos w=0.15u l=0.26u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMi10n TB10 TRIM1_0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMi10p TB10 TRIM1_0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMs10n UG10 TRIM1_0 NBG1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMs10p UG10 TB10 NBG1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMs10d UG10 TB10 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMu11 TAIL UG11 VSS VSS sg13_lv_nmos w=0.3u l=0.26u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMi11n TB11 TRIM1_1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMi11p TB11 TRIM1_1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMs11n UG11 TRIM1_1 NBG1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMs11p UG11 TB11 NBG1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMs11d UG11 TB11 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMu12 TAIL UG12 VSS VSS sg13_lv_nmos w=0.6u l=0.26u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMi12n TB12 TRIM1_2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMi12p TB12 TRIM1_2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMs12n UG12 TRIM1_2 NBG1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMs12p UG12 TB12 NBG1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMs12d UG12 TB12 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMu13 TAIL UG13 VSS VSS sg13_lv_nmos w=1.2u l=0.26u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMi13n TB13 TRIM1_3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMi13p TB13 TRIM1_3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMs13n UG13 TRIM1_3 NBG1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMs13p UG13 TB13 NBG1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMs13d UG13 TB13 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMu14 TAIL UG14 VSS VSS sg13_lv_nmos w=2.4u l=0.26u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
XMi14n TB14 TRIM1_4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMi14p TB14 TRIM1_4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMs14n UG14 TRIM1_4 NBG1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMs14p UG14 TB14 NBG1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMs14d UG14 TB14 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* branch 2
XMc21 OUT2N G2 D1 VSS sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
XMc22 OUT2P G2 D2 VSS sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
XMl21a OUT2N GL2 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMl21b OUT2N GL2 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMl22a OUT2P GL2 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMl22b OUT2P GL2 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMp2i PB2 PH2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMp2j PB2 PH2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMg2n NBG2 PH2 NB2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMg2p NBG2 PB2 NB2 VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMg2d NBG2 PB2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu20 TAIL UG20 VSS VSS sg13_lv_nmos w=0.15u l=0.26u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMi20n TB20 TRIM2_0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMi20p TB20 TRIM2_0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMs20n UG20 TRIM2_0 NBG2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMs20p UG20 TB20 NBG2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMs20d UG20 TB20 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMu21 TAIL UG21 VSS VSS sg13_lv_nmos w=0.3u l=0.26u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMi21n TB21 TRIM2_1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMi21p TB21 TRIM2_1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMs21n UG21 TRIM2_1 NBG2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMs21p UG21 TB21 NBG2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMs21d UG21 TB21 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMu22 TAIL UG22 VSS VSS sg13_lv_nmos w=0.6u l=0.26u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMi22n TB22 TRIM2_2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMi22p TB22 TRIM2_2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMs22n UG22 TRIM2_2 NBG2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMs22p UG22 TB22 NBG2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMs22d UG22 TB22 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMu23 TAIL UG23 VSS VSS sg13_lv_nmos w=1.2u l=0.26u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMi23n TB23 TRIM2_3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMi23p TB23 TRIM2_3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMs23n UG23 TRIM2_3 NBG2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMs23p UG23 TB23 NBG2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMs23d UG23 TB23 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMu24 TAIL UG24 VSS VSS sg13_lv_nmos w=2.4u l=0.26u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
XMi24n TB24 TRIM2_4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMi24p TB24 TRIM2_4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMs24n UG24 TRIM2_4 NBG2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMs24p UG24 TB24 NBG2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMs24d UG24 TB24 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* branch 3
XMc31 OUT3N G3 D1 VSS sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
XMc32 OUT3P G3 D2 VSS sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
XMl31a OUT3N GL3 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMl31b OUT3N GL3 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMl32a OUT3P GL3 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMl32b OUT3P GL3 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMp3i PB3 PH3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMp3j PB3 PH3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMg3n NBG3 PH3 NB2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMg3p NBG3 PB3 NB2 VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMg3d NBG3 PB3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu30 TAIL UG30 VSS VSS sg13_lv_nmos w=0.15u l=0.26u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMi30n TB30 TRIM3_0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMi30p TB30 TRIM3_0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMs30n UG30 TRIM3_0 NBG3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMs30p UG30 TB30 NBG3 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMs30d UG30 TB30 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMu31 TAIL UG31 VSS VSS sg13_lv_nmos w=0.3u l=0.26u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMi31n TB31 TRIM3_1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMi31p TB31 TRIM3_1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMs31n UG31 TRIM3_1 NBG3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMs31p UG31 TB31 NBG3 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMs31d UG31 TB31 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMu32 TAIL UG32 VSS VSS sg13_lv_nmos w=0.6u l=0.26u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMi32n TB32 TRIM3_2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMi32p TB32 TRIM3_2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMs32n UG32 TRIM3_2 NBG3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMs32p UG32 TB32 NBG3 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMs32d UG32 TB32 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMu33 TAIL UG33 VSS VSS sg13_lv_nmos w=1.2u l=0.26u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMi33n TB33 TRIM3_3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMi33p TB33 TRIM3_3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMs33n UG33 TRIM3_3 NBG3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMs33p UG33 TB33 NBG3 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMs33d UG33 TB33 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMu34 TAIL UG34 VSS VSS sg13_lv_nmos w=2.4u l=0.26u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
XMi34n TB34 TRIM3_4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMi34p TB34 TRIM3_4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMs34n UG34 TRIM3_4 NBG3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMs34p UG34 TB34 NBG3 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMs34d UG34 TB34 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* Estimated wire loads (schematic only; removed once the block is drawn)
XCw1 D1 VSS cparasitic c=5f  $ estimate: pair drain to five cascodes
XCw2 D2 VSS cparasitic c=5f  $ estimate
XCw3 TAIL VSS cparasitic c=5f  $ estimate: common source with the 20 trim units
XCw0P OUT0P VSS cparasitic c=10f  $ estimate: output route to the sub-ADC, about 80 um
XCw0N OUT0N VSS cparasitic c=10f  $ estimate: output route to the sub-ADC, about 80 um
XCw1P OUT1P VSS cparasitic c=10f  $ estimate: output route to the sub-ADC, about 80 um
XCw1N OUT1N VSS cparasitic c=10f  $ estimate: output route to the sub-ADC, about 80 um
XCw2P OUT2P VSS cparasitic c=10f  $ estimate: output route to the sub-ADC, about 80 um
XCw2N OUT2N VSS cparasitic c=10f  $ estimate: output route to the sub-ADC, about 80 um
XCw3P OUT3P VSS cparasitic c=10f  $ estimate: output route to the sub-ADC, about 80 um
XCw3N OUT3N VSS cparasitic c=10f  $ estimate: output route to the sub-ADC, about 80 um
XCwg0 NBG0 VSS cparasitic c=3f  $ estimate: trim line
XCwg1 NBG1 VSS cparasitic c=3f  $ estimate: trim line
XCwg2 NBG2 VSS cparasitic c=3f  $ estimate: trim line
XCwg3 NBG3 VSS cparasitic c=3f  $ estimate: trim line
.ends ibacs_r2
