* ibacs_boost: one AC-coupled boosted gate driver.
*
* X = NOR2(CLK, !RSTN), buffered by two inverters, drives the bottom plate of a cap_cmim whose top plate is the driven gate,
* OUT. While the driver is low a restore switch clamps OUT to VREST, so OUT swings
*     VREST (CLK high, or RSTN low)  ->  VREST + k*VDD (CLK low),  k = Cc / (Cc + C_gate + C_par).
* With Cc = 152 fF and 15..40 fF of gate, k is about 0.8..0.9. RSTN low parks the driver in its
* restored state, a DC-consistent operating point (a boosted level has none).
* The restore gate RS swings between VREST and VDD (a NOR2 whose pull-downs go to VREST), so the
* restore switch never sees more than k*VDD between any two terminals. RS is a NOR of the driver's
* output D and of X, two stages ahead of D: RS falls before D rises (no charge lost
* through the switch) and rises only after D has fallen (no clamp while OUT is boosted).
* Devices: sg13_lv only; every |Vgs|, |Vgd|, |Vds| stays within VDD or k*VDD.
.subckt ibacs_boost VDD VSS CLK RSTN OUT VREST
XMri1 RB RSTN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ RSTN inverter: static, minimum
XMri2 RB RSTN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMx1 X CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ X = NOR(CLK, RB): the drive decision; RS is taken from X, D two stages later
XMx2 X RB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMx3 X1 CLK VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ series pair, 3x for mobility and the stack
XMx4 X RB X1 VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMb1 XB X VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ predriver: fanout about 4 into the cap driver
XMb2 XB X VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMd1 D XB VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u  $ cap driver: the final stage, about 60 ps edges into 150 fF
XMd2 D XB VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u  $ 2x the NMOS: equal rise and fall, so both off-edges of a branch match
XMr1 RS X VREST VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ restore gate RS = NOR(X, D) between VDD and VREST: swings VREST..VDD, so the switch sees at most k*VDD
XMr2 RS D VREST VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ strong pull-down: RS must fall before D rises, against OUT's coupling
XMr3 R1 X VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ slow rise is fine: RS only has to be on before the next rise
XMr4 RS D R1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMs OUT RS VREST VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ restore switch: Ron about 1 kohm; holds the level against leakage, one clamp a cycle
XCc OUT D cap_cmim w=10u l=10u  $ 150 fF + 1.6 fF edge; top plate (PLUS) on the boosted gate, bottom plate on the driver
* Estimated wire loads (schematic only; removed once the block is drawn)
XCw1 OUT VSS cparasitic c=3f  $ estimate: boosted gate route, about 30 um of Metal2
XCw2 D VSS cparasitic c=8f  $ estimate: cap bottom plate to substrate and driver wiring
.ends ibacs_boost
