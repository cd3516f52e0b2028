*-------------------------------------------------------------------------------------------
* ibacs_r1.sp               Rank-1 cascode sampler with clock buffer and drivers
*-------------------------------------------------------------------------------------------
.subckt ibacs_r1 VDD VSS INP INN CK RSTN VOP VON VBL1 VBC1 NB1 GC GL CKB CKP

*---- clock buffer -------------------------------------------------------------------------
* Twice the first cut's widths: the drawn wiring adds about 8 fF to each stage, which had
* doubled the extracted CK-to-gate delay and left Rank-2 no time on the held sample.
XMi0   CKI   CK    VSS   VSS  sg13_lv_nmos  w=0.6u  l=0.13u  ng=1  ad=0.204p  as=0.204p  pd=1.88u   ps=1.88u   $ CK pin sees about 1.5 fF
XMi1   CKI   CK    VDD   VDD  sg13_lv_pmos  w=1.2u  l=0.13u  ng=1  ad=0.408p  as=0.408p  pd=3.08u   ps=3.08u
XMk1   K1    CKI   VSS   VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1  ad=0.34p   as=0.34p   pd=2.68u   ps=2.68u
XMk2   K1    CKI   VDD   VDD  sg13_lv_pmos  w=2u    l=0.13u  ng=1  ad=0.68p   as=0.68p   pd=4.68u   ps=4.68u
XMk3   K2    K1    VSS   VSS  sg13_lv_nmos  w=2u    l=0.13u  ng=1  ad=0.68p   as=0.68p   pd=4.68u   ps=4.68u
XMk4   K2    K1    VDD   VDD  sg13_lv_pmos  w=4u    l=0.13u  ng=1  ad=1.36p   as=1.36p   pd=8.68u   ps=8.68u
XMk5   K3    K2    VSS   VSS  sg13_lv_nmos  w=3u    l=0.13u  ng=1  ad=1.02p   as=1.02p   pd=6.68u   ps=6.68u
XMk6   K3    K2    VDD   VDD  sg13_lv_pmos  w=6u    l=0.13u  ng=1  ad=2.04p   as=2.04p   pd=12.68u  ps=12.68u

*---- matched final stage ------------------------------------------------------------------
* CKB (inverter) drives the cascode driver, CKP (pass gate, the inverter's delay) the load
* driver; L above minimum so the two outputs match.
XMk7   CKB   K3    VSS   VSS  sg13_lv_nmos  w=2u    l=0.16u  ng=1  ad=0.68p   as=0.68p   pd=4.68u   ps=4.68u
XMk8   CKB   K3    VDD   VDD  sg13_lv_pmos  w=4u    l=0.16u  ng=1  ad=1.36p   as=1.36p   pd=8.68u   ps=8.68u
XMk9   CKP   VDD   K3    VSS  sg13_lv_nmos  w=2u    l=0.16u  ng=1  ad=0.68p   as=0.68p   pd=4.68u   ps=4.68u
XMk10  CKP   VSS   K3    VDD  sg13_lv_pmos  w=4u    l=0.16u  ng=1  ad=1.36p   as=1.36p   pd=8.68u   ps=8.68u

*---- boosted drivers ----------------------------------------------------------------------
* GL turns the loads off and the dummies on; GC falls on the complementary edge. The wide pair
* drain cannot follow GC's fall, so the current stops at the top of GC's edge, 6 to 31 ps
* before the loads (F31). Both drivers are alike so their delays track; 430 fF keeps k near
* 0.9 with the degenerated core's gates.
Xbc    VDD   VSS   CKB   RSTN  GC    VBC1  ibacs_boost  wcap=17u  wdrive=9u  wrsn=6u  wrsp=2u  $ sample cascodes, on in track
Xbl    VDD   VSS   CKP   RSTN  GL    VBL1  ibacs_boost  wcap=17u  wdrive=9u  wrsn=6u  wrsp=2u  $ 4 loads, 2 dummies

*---- split tails and degenerated pair ----------------------------------------------------
* Split tails, so no DC current crosses the degeneration rppd: no headroom lost to it. The
* current integrated through the close then follows the degenerated pair, not the square law.
XMta   TAILA NB1   VSS   VSS  sg13_lv_nmos  w=8u    l=0.5u   ng=4  ad=1.52p   as=2.12p   pd=9.52u   ps=14.12u  $ 0.2 mA a side, 4 bias units
XMtb   TAILB NB1   VSS   VSS  sg13_lv_nmos  w=8u    l=0.5u   ng=4  ad=1.52p   as=2.12p   pd=9.52u   ps=14.12u
XRd    TAILA TAILB VSS   rppd  w=2u  l=9.7u                                                                      $ 1.3 kohm: gm*R about 0.8
XM1    D1    INP   TAILA VSS  sg13_lv_nmos  w=16u   l=0.13u  ng=4  ad=3.04p   as=3.64p   pd=19.04u  ps=23.64u  $ 4u fingers, Vov about 0.15 V
XM2    D2    INN   TAILB VSS  sg13_lv_nmos  w=16u   l=0.13u  ng=4  ad=3.04p   as=3.64p   pd=19.04u  ps=23.64u

*---- sample and dummy cascodes ------------------------------------------------------------
* As wide as the pair: a low Vgs keeps the wide pair's Vds at ss_cold.
XMc1   VON   GC    D1    VSS  sg13_lv_nmos  w=16u   l=0.13u  ng=8  ad=2.72p   as=3.4p    pd=19.84u  ps=25.6u   $ held node on the drain
XMc2   VOP   GC    D2    VSS  sg13_lv_nmos  w=16u   l=0.13u  ng=8  ad=2.72p   as=3.4p    pd=19.84u  ps=25.6u
XMd1   VDD   GL    D1    VSS  sg13_lv_nmos  w=16u   l=0.13u  ng=8  ad=2.72p   as=3.4p    pd=19.84u  ps=25.6u   $ tail current in hold
XMd2   VDD   GL    D2    VSS  sg13_lv_nmos  w=16u   l=0.13u  ng=8  ad=2.72p   as=3.4p    pd=19.84u  ps=25.6u

*---- triode loads with series rppd --------------------------------------------------------
* Two instances a side: the kit draws one length error per instance. The series rppd takes
* part of the drop, so the triode part's expansion stays near the degenerated pair's
* compression at every corner.
XMl1a  LD1   GL    VDD   VDD  sg13_lv_pmos  w=4u    l=0.13u  ng=1  ad=1.36p   as=1.36p   pd=8.68u   ps=8.68u
XMl1b  LD1   GL    VDD   VDD  sg13_lv_pmos  w=4u    l=0.13u  ng=1  ad=1.36p   as=1.36p   pd=8.68u   ps=8.68u
XMl2a  LD2   GL    VDD   VDD  sg13_lv_pmos  w=4u    l=0.13u  ng=1  ad=1.36p   as=1.36p   pd=8.68u   ps=8.68u
XMl2b  LD2   GL    VDD   VDD  sg13_lv_pmos  w=4u    l=0.13u  ng=1  ad=1.36p   as=1.36p   pd=8.68u   ps=8.68u
XRs1   LD1   VON   VSS   rppd  w=4u  l=2u                                                                        $ series load, 147 ohm
XRs2   LD2   VOP   VSS   rppd  w=4u  l=2u

*---- gate load match ----------------------------------------------------------------------
* GC carries about the gate load of GL, so the two drivers' edges keep pace at every corner.
XCgm   GC    VSS   cap_cmim  w=4.6u  l=4.6u

*---- hold capacitors ----------------------------------------------------------------------
* 55 fF a side lowers the held gain's sensitivity to the skew between the two stops.
XCo1   VOP   VSS   cap_cmim  w=6u  l=6u
XCo2   VON   VSS   cap_cmim  w=6u  l=6u

.ends ibacs_r1
