* ibacs_r1: Rank-1 cascode sampler, its clock buffer and its three boosted drivers.
*
* Telescopic differential stage (Design Techniques for 50GS/s ADC, Section III and Section V.A):
* NMOS tail, NMOS input pair, two cascode pairs on the pair's drains (sample, dummy), PMOS triode
* loads. Track (CK high): sample cascodes and loads on; the output pole is
*     p1 = g_ds,load / (C_L + C_d,casc + C_d,load + C_g,load/2)          (report, eq. 1)
* with g_ds,load = g_m,pair / A. Hold (CK low): sample cascodes and loads off (their
* gates boosted to and above VDD, restored from VBC1 / VBL1), the dummy cascodes take the tail
* current to VDD, so the pair stays biased, its input capacitance constant and the supply steady.
* There is no series switch: the held node is the output.
* Gain: A = g_m,pair * R_load, R_load = 1 / (mu_p Cox W/L (VDD - VBL1 - |Vtp|)); the gain servo
* in ibacs_bias sets VBL1 so that a replica half-rank has gain 0.85, where the load's triode
* expansion cancels most of the pair's compression (HD3 a rank below -50 dBc at 400 mVpp).
* The sample cascode's off-edge and the load's off-edge come from one final stage with matched
* complementary outputs (an inverter and a pass gate, L above minimum), see review finding R4.
* RSTN low parks the three drivers: cascodes at VBC1 (off), loads at VBL1 (on).
.subckt ibacs_r1 VDD VSS INP INN CK RSTN VOP VON VBL1 VBC1 NB1
XMi0 CKI CK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ input inverter: the CK pin sees about 1.5 fF
XMi1 CKI CK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMt TAIL NB1 VSS VSS sg13_lv_nmos w=16u l=0.5u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u  $ tail: 0.4 mA, 8x the bias unit (2u/0.5u at 50 uA); L 0.5 for output resistance and matching
XM1 D1 INP TAIL VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ input pair: 0.2 mA a side, Vov about 0.3 V; W chosen with the load so that the load's triode expansion cancels the pair's compression (HD3 below -50 dBc near gain 0.85)
XM2 D2 INN TAIL VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMc1 VON GC D1 VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=5.52u ps=10.72u  $ sample cascodes: on in track (GC boosted above VDD), off in hold; output is the held node
XMc2 VOP GC D2 VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=5.52u ps=10.72u
XMd1 VDD GD D1 VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=5.52u ps=10.72u  $ dummy cascodes: take the tail current to VDD in hold, so the pair stays biased and its input capacitance constant
XMd2 VDD GD D2 VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=5.52u ps=10.72u
XMl1 VON GL VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ triode loads: about 700 ohm at VBL1 near 0.12 V, set by the gain servo for gain 0.85; off in hold (GL boosted to VBL1 + k*VDD)
XMl2 VOP GL VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMk1 K1 CKI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ clock buffer stage 1: small load on the CK input
XMk2 K1 CKI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMk3 K2 K1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ stages 2-3: taper x2
XMk4 K2 K1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMk5 K3 K2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMk6 K3 K2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMk7 CKB K3 VSS VSS sg13_lv_nmos w=2u l=0.16u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ final stage, inverting output CKB = !CK: the sample cascodes' driver; L above minimum so the two outputs match (R4)
XMk8 CKB K3 VDD VDD sg13_lv_pmos w=4u l=0.16u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMk9 CKP VDD K3 VSS sg13_lv_nmos w=2u l=0.16u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ final stage, CKP = CK: a pass gate from K3 with the inverter's delay; loads and dummies
XMk10 CKP VSS K3 VDD sg13_lv_pmos w=4u l=0.16u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* Five stages from CK: CKI = !CK, K1 = CK, K2 = !CK, K3 = CK; CKB = !CK (inverter), CKP = CK (pass gate).
Xbc VDD VSS CKB RSTN GC VBC1 ibacs_boost  $ sample cascodes: high (on) while CKB is low, i.e. in track
Xbd VDD VSS CKP RSTN GD VBC1 ibacs_boost  $ dummy cascodes: high (on) while CKP is low, i.e. in hold
Xbl VDD VSS CKP RSTN GL VBL1 ibacs_boost  $ loads: restored to VBL1 (on) while CKP is high; above VDD in hold
.ends ibacs_r1
