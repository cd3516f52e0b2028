* ibacs_top: the IBACS track-and-hold with its four sub-ADC loads. A level above the leaves: decks
* .include it, and include one view of the phase logic, ibacs_phase (cells/ibacs_phase_cosim.sp,
* the RTL in d_cosim; or build/logic/ibacs_phase_gates.sp, the synthesised standard cells).
*
*   INP/INN (1.0 V common mode, 400 mVpp differential full scale) -> ibacs_r1 (samples on CK's fall)
*   -> V1P/V1N -> ibacs_r2 (branch k takes every fourth sample) -> OUTkP/OUTkN, each on a sub-ADC.
*   OUTk is valid from PHk's fall for 3 ns (hold); PHk is high while branch k tracks, so a user's
*   sub-ADC takes its strobe from PHk and needs no divider of its own.
*   TRIMk_b: static gain-trim code of branch k (code 16 nominal, bit 0 the least significant).
*   IREF: 50 uA into the pin. RSTN low parks every boosted driver and the gain servos.
.subckt ibacs_top VDD VSS INP INN CK RSTN IREF
+ TRIM0_0 TRIM0_1 TRIM0_2 TRIM0_3 TRIM0_4 TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3 TRIM1_4 TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3 TRIM2_4 TRIM3_0 TRIM3_1 TRIM3_2 TRIM3_3 TRIM3_4
+ OUT0P OUT0N OUT1P OUT1N OUT2P OUT2N OUT3P OUT3N PH0 PH1 PH2 PH3
xbias VDD VSS IREF RSTN NB1 NB2 VBL1 VBL2 VBC1 VBC2 ibacs_bias
xr1 VDD VSS INP INN CK RSTN V1P V1N VBL1 VBC1 NB1 ibacs_r1
xph VDD VSS CK RSTN EN0 EN1 EN2 EN3 ibacs_phase
xdrv VDD VSS CK RSTN EN0 EN1 EN2 EN3 G0 G1 G2 G3 GL0 GL1 GL2 GL3 GD VBL2 VBC2 PH0 PH1 PH2 PH3 ibacs_r2_drv
xr2 VDD VSS V1P V1N OUT0P OUT0N OUT1P OUT1N OUT2P OUT2N OUT3P OUT3N G0 G1 G2 G3 GL0 GL1 GL2 GL3 GD NB2
+ TRIM0_0 TRIM0_1 TRIM0_2 TRIM0_3 TRIM0_4 TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3 TRIM1_4 TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3 TRIM2_4 TRIM3_0 TRIM3_1 TRIM3_2 TRIM3_3 TRIM3_4 PH0 PH1 PH2 PH3 ibacs_r2
xl0 OUT0P OUT0N VSS ibacs_cload
xl1 OUT1P OUT1N VSS ibacs_cload
xl2 OUT2P OUT2N VSS ibacs_cload
xl3 OUT3P OUT3N VSS ibacs_cload
.ends ibacs_top
