*-------------------------------------------------------------------------------------------
* ibacs_bias.sp             Mirrors, gain servos and restore levels
*-------------------------------------------------------------------------------------------
.subckt ibacs_bias VDD VSS IREF RSTN NB1 NB2 VBL1 VBL2 VBC1 VBC2

*---- servo reset --------------------------------------------------------------------------
XMin1  RB  RSTN  VSS  VSS  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u  $ RSTN inverter for the servo resets
XMin2  RB  RSTN  VDD  VDD  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u

*---- reference mirrors --------------------------------------------------------------------
* IREF (50 uA in) sets every current. NB1 is RC-filtered from the input diode; NB2 has its own
* diode at 85 uA.
XM0  IREF  IREF  VSS  VSS  sg13_lv_nmos  w=2u  l=0.5u  ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u   $ input diode: the bias unit, 2u/0.5u at 50 uA (Vgs about 0.55 V at tt); tails are multiples of it
XM1  PB    IREF  VSS  VSS  sg13_lv_nmos  w=2u  l=0.5u  ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u   $ 50 uA into the PMOS diode
XM2  PB    PB    VDD  VDD  sg13_lv_pmos  w=4u  l=0.5u  ng=1  ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u   $ PMOS bias diode, 50 uA; PMOS copies feed NB2, the VBC diodes and the servo output stages
XM3  NB2   PB    VDD  VDD  sg13_lv_pmos  w=6.8u  l=0.5u  ng=2  ad=1.292p  as=2.312p  pd=7.56u  ps=14.96u  $ 85 uA into the Rank-2 diode: Rank-2's tails where its held HD3 offsets part of Rank-1's
XM4  NB2   NB2   VSS  VSS  sg13_lv_nmos  w=4u  l=0.5u  ng=2  ad=0.76p  as=1.36p  pd=4.76u  ps=9.36u   $ Rank-2 reference diode

*---- Rank-2: cascode restore level and gain servo -----------------------------------------
* A wide diode near threshold, so the on-level VBC2 + k*VDD follows Vth; it also sinks the
* restore switches' charge. A level that rises at ss would keep the branch cascodes on in
* hold (F29).
XM7  VBC2  PB    VDD  VDD  sg13_lv_pmos  w=1.6u  l=0.5u  ng=1  ad=0.544p  as=0.544p  pd=3.88u  ps=3.88u   $ 20 uA
XM8  VBC2  VBC2  VSS  VSS  sg13_lv_nmos  w=6u    l=0.5u  ng=2  ad=1.14p   as=2.04p   pd=6.76u  ps=13.36u  $ VBC2 about 0.35 V: Rank-2's input common mode is Rank-1's output, 0.07 V above Rank-1's
* The servo sets VBLr, the loads' on-level, so that a replica half-rank has the gain of a
* resistor ratio (review R3); the loads restore to it every cycle, so the rank's gain follows.
Xs2  VDD  VSS  IREF  NB2  RB  VBL2  VBL2  ibacs_servo  wpair=0.8125u  lpair=0.13u  wload=1.75u  lload=0.2u  wdeg=0.5u  ldeg=3.6u  wfix=0.5u  lfix=1.8u  lra=12u  $ Rank-2 gain servo: an eighth of Rank-2 (pair 6.5u, loads 14u/0.2u and 134 ohm a side, 251 ohm degeneration)

*---- filters and reservoirs --------------------------------------------------------------
XRf    IREF  NB1  VSS       rppd   w=0.5u  l=9.3u  $ 5 kohm: with XCnb1, a 3 ns filter between the input diode and the Rank-1 tail; 10 kohm held NB1, so VBL1, 30 ns off its final value after RSTN
XCnb1  NB1   VSS  cap_cmim  w=20u  l=20u           $ 0.6 pF
XCnb2  NB2   VSS  cap_cmim  w=30u  l=30u           $ 1.35 pF: holds NB2 against the trim units' channel charge at each window
XCbc2  VBC2  VSS  cap_cmim  w=20u  l=20u           $ 0.6 pF restore reservoir
XCbl1  VBL1  VSS  cap_cmim  w=14u  l=14u           $ 0.3 pF: the servo follower's load (its pole above the loop's 26 to 122 MHz crossover), and the loads' restore reservoir
XCbl2  VBL2  VSS  cap_cmim  w=14u  l=14u           $ 0.3 pF

*---- estimated wire loads (schematic only) -----------------------------------------------
XCw1  NB1   VSS  cparasitic  c=20f  $ estimate: NB1 route to Rank-1, about 150 um
XCw2  NB2   VSS  cparasitic  c=20f  $ estimate: NB2 route to Rank-2
XCw3  VBL1  VSS  cparasitic  c=20f  $ estimate
XCw4  VBL2  VSS  cparasitic  c=20f  $ estimate
XCw6  VBC2  VSS  cparasitic  c=20f  $ estimate

*---- Rank-1: gain servo and cascode restore level ------------------------------------------
* Replica at a quarter of Rank-1's current, degenerated alike: pair 4u, 2.6 kohm a side, series
* load 590 ohm; loads 1.65u set its gain near Rank-1's tracked 0.62. VBC1 is 20 uA into a kit rppd,
* about 0.27 V: the cascode on-level VBC1 + k*VDD keeps the pair saturated at ss_cold, and the
* restore switch (gate at VDD) still reaches it there; a diode near threshold did not.
* The degenerated replica's outputs sit about 30 mV under the old one's; at lra = 4.2u the
* servo rested 3 to 5 % under its target, at 10u within 2 % at every corner.
Xs1    VDD   VSS   IREF  NB1  RB  VBL1  VBL1  ibacs_servo  wpair=4u  lpair=0.13u  wload=1.65u  lload=0.13u  wdeg=2u  ldeg=20u  wfix=1u  lfix=2u  lra=10u  smiller=15u  $ a quarter of Rank-1
XM5    VBC1  PB    VDD   VDD  sg13_lv_pmos  w=1.6u  l=0.5u  ng=1  ad=0.544p  as=0.544p  pd=3.88u  ps=3.88u  $ 20 uA
XRbc1  VBC1  VSS   VSS   rppd  w=0.5u  l=26u                                                                 $ 13.5 kohm
XCbc1  VBC1  VSS   cap_cmim  w=20u  l=20u                                                                    $ 0.6 pF restore reservoir
XCw5   VBC1  VSS   cparasitic  c=20f                                                                         $ estimate
.ends ibacs_bias
