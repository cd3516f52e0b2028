*-------------------------------------------------------------------------------------------
* ibacs_r2.sp               Rank-2 four-way cascode demultiplexer
*-------------------------------------------------------------------------------------------
.subckt ibacs_r2 VDD VSS VIP VIN OUT0P OUT0N OUT1P OUT1N OUT2P OUT2N OUT3P OUT3N G0 G1 G2 G3 GL0 GL1 GL2 GL3 GD NB2
+ TRIM0_0 TRIM0_1 TRIM0_2 TRIM0_3 TRIM0_4 TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3 TRIM1_4
+ TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3 TRIM2_4 TRIM3_0 TRIM3_1 TRIM3_2 TRIM3_3 TRIM3_4 TR0 TR1 TR2 TR3

*---- tail and input pair ------------------------------------------------------------------
* One saturated device under the pair in any path: headroom at ss_cold. The tail is split so no
* DC current crosses the degeneration rppd; the trim units join at its midpoint TAIL, their
* source switches within 15 mV of VSS.
XMta    TAILA  NB2    VSS    VSS  sg13_lv_nmos  w=13.7u  l=0.5u   ng=4  ad=2.603p  as=3.288p  pd=15.22u  ps=20.08u  $ 0.28 mA a side at tt; code 16 adds 53 uA
XMtb    TAILB  NB2    VSS    VSS  sg13_lv_nmos  w=13.7u  l=0.5u   ng=4  ad=2.603p  as=3.288p  pd=15.22u  ps=20.08u
XM1     D1     VIP    TAILA  VSS  sg13_lv_nmos  w=6.5u   l=0.13u  ng=2  ad=1.105p  as=2.21p   pd=7.26u   ps=14.36u  $ gm*R about 0.8
XM2     D2     VIN    TAILB  VSS  sg13_lv_nmos  w=6.5u   l=0.13u  ng=2  ad=1.105p  as=2.21p   pd=7.26u   ps=14.36u
XRda    TAILA  TAIL   VSS    rppd  w=4u  l=3.6u  $ degeneration, 251 ohm a side
XRdb    TAILB  TAIL   VSS    rppd  w=4u  l=3.6u

*---- gap cascodes -------------------------------------------------------------------------
* GD is boosted as Gk and rises with GLk: the hand-off is a mid-swing crossing of Gk and GD.
XMcg1   VDD    GD     D1     VSS  sg13_lv_nmos  w=8u     l=0.13u  ng=4  ad=1.52p   as=2.12p   pd=9.52u   ps=14.12u  $ as a branch cascode
XMcg2   VDD    GD     D2     VSS  sg13_lv_nmos  w=8u     l=0.13u  ng=4  ad=1.52p   as=2.12p   pd=9.52u   ps=14.12u

*---- branch 0 -----------------------------------------------------------------------------
* The series rppd takes about a third of the load's drop, so the triode part swings less; its
* expansion then stays near the degenerated pair's compression at every corner.
XMc01   OUT0N  G0     D1     VSS  sg13_lv_nmos  w=8u     l=0.13u  ng=4  ad=1.52p   as=2.12p   pd=9.52u   ps=14.12u  $ cascode, on in window
XMc02   OUT0P  G0     D2     VSS  sg13_lv_nmos  w=8u     l=0.13u  ng=4  ad=1.52p   as=2.12p   pd=9.52u   ps=14.12u
XMl01a  LD0N   GL0    VDD    VDD  sg13_lv_pmos  w=7u     l=0.2u   ng=1  ad=2.38p   as=2.38p   pd=14.7u   ps=14.7u   $ triode load, 2 instances a side
XMl01b  LD0N   GL0    VDD    VDD  sg13_lv_pmos  w=7u     l=0.2u   ng=1  ad=2.38p   as=2.38p   pd=14.7u   ps=14.7u
XMl02a  LD0P   GL0    VDD    VDD  sg13_lv_pmos  w=7u     l=0.2u   ng=1  ad=2.38p   as=2.38p   pd=14.7u   ps=14.7u
XMl02b  LD0P   GL0    VDD    VDD  sg13_lv_pmos  w=7u     l=0.2u   ng=1  ad=2.38p   as=2.38p   pd=14.7u   ps=14.7u
XRs01   LD0N   OUT0N  VSS    rppd  w=4u  l=1.8u  $ series load, 134 ohm
XRs02   LD0P   OUT0P  VSS    rppd  w=4u  l=1.8u
Xt0     VDD    VSS    TAIL   NB2    TR0    TRIM0_0 TRIM0_1 TRIM0_2 TRIM0_3 TRIM0_4 ibacs_r2_trim  $ gain trim, code 16 nominal

*---- branch 1 -----------------------------------------------------------------------------
XMc11   OUT1N  G1     D1     VSS  sg13_lv_nmos  w=8u     l=0.13u  ng=4  ad=1.52p   as=2.12p   pd=9.52u   ps=14.12u
XMc12   OUT1P  G1     D2     VSS  sg13_lv_nmos  w=8u     l=0.13u  ng=4  ad=1.52p   as=2.12p   pd=9.52u   ps=14.12u
XMl11a  LD1N   GL1    VDD    VDD  sg13_lv_pmos  w=7u     l=0.2u   ng=1  ad=2.38p   as=2.38p   pd=14.7u   ps=14.7u
XMl11b  LD1N   GL1    VDD    VDD  sg13_lv_pmos  w=7u     l=0.2u   ng=1  ad=2.38p   as=2.38p   pd=14.7u   ps=14.7u
XMl12a  LD1P   GL1    VDD    VDD  sg13_lv_pmos  w=7u     l=0.2u   ng=1  ad=2.38p   as=2.38p   pd=14.7u   ps=14.7u
XMl12b  LD1P   GL1    VDD    VDD  sg13_lv_pmos  w=7u     l=0.2u   ng=1  ad=2.38p   as=2.38p   pd=14.7u   ps=14.7u
XRs11   LD1N   OUT1N  VSS    rppd  w=4u  l=1.8u  $ series load, 134 ohm
XRs12   LD1P   OUT1P  VSS    rppd  w=4u  l=1.8u
Xt1     VDD    VSS    TAIL   NB2    TR1    TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3 TRIM1_4 ibacs_r2_trim

*---- branch 2 -----------------------------------------------------------------------------
XMc21   OUT2N  G2     D1     VSS  sg13_lv_nmos  w=8u     l=0.13u  ng=4  ad=1.52p   as=2.12p   pd=9.52u   ps=14.12u
XMc22   OUT2P  G2     D2     VSS  sg13_lv_nmos  w=8u     l=0.13u  ng=4  ad=1.52p   as=2.12p   pd=9.52u   ps=14.12u
XMl21a  LD2N   GL2    VDD    VDD  sg13_lv_pmos  w=7u     l=0.2u   ng=1  ad=2.38p   as=2.38p   pd=14.7u   ps=14.7u
XMl21b  LD2N   GL2    VDD    VDD  sg13_lv_pmos  w=7u     l=0.2u   ng=1  ad=2.38p   as=2.38p   pd=14.7u   ps=14.7u
XMl22a  LD2P   GL2    VDD    VDD  sg13_lv_pmos  w=7u     l=0.2u   ng=1  ad=2.38p   as=2.38p   pd=14.7u   ps=14.7u
XMl22b  LD2P   GL2    VDD    VDD  sg13_lv_pmos  w=7u     l=0.2u   ng=1  ad=2.38p   as=2.38p   pd=14.7u   ps=14.7u
XRs21   LD2N   OUT2N  VSS    rppd  w=4u  l=1.8u  $ series load, 134 ohm
XRs22   LD2P   OUT2P  VSS    rppd  w=4u  l=1.8u
Xt2     VDD    VSS    TAIL   NB2    TR2    TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3 TRIM2_4 ibacs_r2_trim

*---- branch 3 -----------------------------------------------------------------------------
XMc31   OUT3N  G3     D1     VSS  sg13_lv_nmos  w=8u     l=0.13u  ng=4  ad=1.52p   as=2.12p   pd=9.52u   ps=14.12u
XMc32   OUT3P  G3     D2     VSS  sg13_lv_nmos  w=8u     l=0.13u  ng=4  ad=1.52p   as=2.12p   pd=9.52u   ps=14.12u
XMl31a  LD3N   GL3    VDD    VDD  sg13_lv_pmos  w=7u     l=0.2u   ng=1  ad=2.38p   as=2.38p   pd=14.7u   ps=14.7u
XMl31b  LD3N   GL3    VDD    VDD  sg13_lv_pmos  w=7u     l=0.2u   ng=1  ad=2.38p   as=2.38p   pd=14.7u   ps=14.7u
XMl32a  LD3P   GL3    VDD    VDD  sg13_lv_pmos  w=7u     l=0.2u   ng=1  ad=2.38p   as=2.38p   pd=14.7u   ps=14.7u
XMl32b  LD3P   GL3    VDD    VDD  sg13_lv_pmos  w=7u     l=0.2u   ng=1  ad=2.38p   as=2.38p   pd=14.7u   ps=14.7u
XRs31   LD3N   OUT3N  VSS    rppd  w=4u  l=1.8u  $ series load, 134 ohm
XRs32   LD3P   OUT3P  VSS    rppd  w=4u  l=1.8u
Xt3     VDD    VSS    TAIL   NB2    TR3    TRIM3_0 TRIM3_1 TRIM3_2 TRIM3_3 TRIM3_4 ibacs_r2_trim

*---- estimated wire loads (schematic only) ------------------------------------------------
XCw1    D1     VSS    cparasitic  c=5f   $ pair drain to five cascodes
XCw2    D2     VSS    cparasitic  c=5f
XCw3    TAIL   VSS    cparasitic  c=5f   $ midpoint, 20 trim units
XCw4    TAILA  VSS    cparasitic  c=3f   $ pair sources
XCw5    TAILB  VSS    cparasitic  c=3f
XCw0P   OUT0P  VSS    cparasitic  c=10f  $ route to the sub-ADC, 80 um
XCw0N   OUT0N  VSS    cparasitic  c=10f
XCw1P   OUT1P  VSS    cparasitic  c=10f
XCw1N   OUT1N  VSS    cparasitic  c=10f
XCw2P   OUT2P  VSS    cparasitic  c=10f
XCw2N   OUT2N  VSS    cparasitic  c=10f
XCw3P   OUT3P  VSS    cparasitic  c=10f
XCw3N   OUT3N  VSS    cparasitic  c=10f
.ends ibacs_r2
