*-------------------------------------------------------------------------------------------
* ibacs_top.sp              Track-and-hold with its four sub-ADC loads
*-------------------------------------------------------------------------------------------
* Decks .include this level above the leaves; only the leaves are library cells.
* Trim pins TRIMk_0 (least significant) to TRIMk_4 set branch k's code, 16 nominal.
.subckt ibacs_top VDD VSS INP INN CK RSTN IREF
+ TRIM0_0 TRIM0_1 TRIM0_2 TRIM0_3 TRIM0_4 TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3 TRIM1_4 TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3 TRIM2_4 TRIM3_0 TRIM3_1 TRIM3_2 TRIM3_3 TRIM3_4
+ OUT0P OUT0N OUT1P OUT1N OUT2P OUT2N OUT3P OUT3N PH0 PH1 PH2 PH3

*---- bias, gain servos, Rank-1 ------------------------------------------------------------
xbias VDD VSS IREF RSTN NB1 NB2 VBL1 VBL2 VBC1 VBC2 ibacs_bias
xr1   VDD VSS INP INN CK RSTN V1P V1N VBL1 VBC1 NB1 R1GC R1GL R1CKB R1CKP ibacs_r1

*---- phase ring and Rank-2 ----------------------------------------------------------------
* ibacs_phase is cells/ibacs_phase_cosim.sp (RTL in d_cosim) or build/logic/ibacs_phase_gates.sp
* (kit standard cells), as the deck includes.
xph   VDD VSS CK RSTN EN0 EN1 EN2 EN3 ibacs_phase
xdrv  VDD VSS CK RSTN EN0 EN1 EN2 EN3 G0 G1 G2 G3 GL0 GL1 GL2 GL3 GD VBL2 VBC2 PH0 PH1 PH2 PH3 TR0 TR1 TR2 TR3 ibacs_r2_drv
xr2   VDD VSS V1P V1N OUT0P OUT0N OUT1P OUT1N OUT2P OUT2N OUT3P OUT3N G0 G1 G2 G3 GL0 GL1 GL2 GL3 GD NB2
+ TRIM0_0 TRIM0_1 TRIM0_2 TRIM0_3 TRIM0_4 TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3 TRIM1_4 TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3 TRIM2_4 TRIM3_0 TRIM3_1 TRIM3_2 TRIM3_3 TRIM3_4 TR0 TR1 TR2 TR3 ibacs_r2

*---- sub-ADC inputs -----------------------------------------------------------------------
xl0   OUT0P OUT0N VSS ibacs_cload
xl1   OUT1P OUT1N VSS ibacs_cload
xl2   OUT2P OUT2N VSS ibacs_cload
xl3   OUT3P OUT3N VSS ibacs_cload
.ends ibacs_top
