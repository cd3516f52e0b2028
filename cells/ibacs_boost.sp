*------------------------------------------------------------------------------------------
* ibacs_boost.sp            AC-coupled boosted gate driver
*------------------------------------------------------------------------------------------
.subckt ibacs_boost VDD VSS CLK RSTN OUT VREST  wcap=10u  wdrive=3u  wrsn=1u  wrsp=0.6u

*---- reset inverter -----------------------------------------------------------------------
XMri1  RB    RSTN  VSS    VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1  ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  $ 1 um holds RB at VSS against the NOR's gate coupling
XMri2  RB    RSTN  VDD    VDD  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u

*---- drive decision X = NOR(CLK, RB) ------------------------------------------------------
* The decision and the predriver scale with wdrive; at wdrive = 3 um they are 0.5/1.5 um and
* 1/2 um.
XMx1   X     CLK   VSS    VSS  sg13_lv_nmos  w={wdrive/6}    l=0.13u  ng=1  ad={0.34e-6*wdrive/6}    as={0.34e-6*wdrive/6}    pd={wdrive/3+0.68u}    ps={wdrive/3+0.68u}
XMx2   X     RB    VSS    VSS  sg13_lv_nmos  w={wdrive/6}    l=0.13u  ng=1  ad={0.34e-6*wdrive/6}    as={0.34e-6*wdrive/6}    pd={wdrive/3+0.68u}    ps={wdrive/3+0.68u}
XMx4   X1    RB    VDD    VDD  sg13_lv_pmos  w={wdrive/2}    l=0.13u  ng=1  ad={0.34e-6*wdrive/2}    as={0.34e-6*wdrive/2}    pd={wdrive+0.68u}      ps={wdrive+0.68u}      $ 3x: mobility and stack
XMx3   X     CLK   X1     VDD  sg13_lv_pmos  w={wdrive/2}    l=0.13u  ng=1  ad={0.34e-6*wdrive/2}    as={0.34e-6*wdrive/2}    pd={wdrive+0.68u}      ps={wdrive+0.68u}
XMx5   X1    RB    VSS    VSS  sg13_lv_nmos  w={wdrive/6}    l=0.13u  ng=1  ad={0.34e-6*wdrive/6}    as={0.34e-6*wdrive/6}    pd={wdrive/3+0.68u}    ps={wdrive/3+0.68u}    $ X1 clamp in reset
* Reset holds the VDD-side device off while CLK runs: X1 would float and each CLK rise would
* kick it past VDD through XMx3's gate (F24). XMx5 holds it at VSS instead.

*---- predriver and cap driver -------------------------------------------------------------
XMb1   XB    X     VSS    VSS  sg13_lv_nmos  w={wdrive/3}    l=0.13u  ng=1  ad={0.34e-6*wdrive/3}    as={0.34e-6*wdrive/3}    pd={2*wdrive/3+0.68u}  ps={2*wdrive/3+0.68u}  $ fanout about 4
XMb2   XB    X     VDD    VDD  sg13_lv_pmos  w={2*wdrive/3}  l=0.13u  ng=1  ad={0.68e-6*wdrive/3}    as={0.68e-6*wdrive/3}    pd={4*wdrive/3+0.68u}  ps={4*wdrive/3+0.68u}
XMd1   D     XB    VSS    VSS  sg13_lv_nmos  w={wdrive}    l=0.13u  ng=2  ad={0.19e-6*wdrive}  as={0.34e-6*wdrive}  pd={1.2533*wdrive}  ps={2.4533*wdrive}  $ about 60 ps into 150 fF
XMd2   D     XB    VDD    VDD  sg13_lv_pmos  w={2*wdrive}  l=0.13u  ng=2  ad={0.38e-6*wdrive}  as={0.68e-6*wdrive}  pd={2.2533*wdrive}  ps={4.4533*wdrive}  $ equal rise and fall

*---- restore gate RS = NOR(X, D) between VDD and VREST ------------------------------------
* RS swings VREST..VDD, so the restore switch sees at most k*VDD. It falls before D rises
* (no charge lost through the switch) and rises after D has fallen (no clamp while boosted).
* Rank-1's drawn drivers take wrsn = wdrive, wrsp = wdrive/3: with 1u and 0.6u there the RS
* fell 48 ps after D rose and was high for only 200 ps of the track, so OUT sat 60 to 80 mV
* under VREST (F28). Rank-2's schematic drivers keep 1u and 0.6u, which hold its stops closer.
XMr1   RS    X     VREST  VSS  sg13_lv_nmos  w={wrsn}  l=0.13u  ng=1  ad={0.34e-6*wrsn}  as={0.34e-6*wrsn}  pd={2*wrsn+0.68u}  ps={2*wrsn+0.68u}  $ RS off ahead of D
XMr2   RS    D     VREST  VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1  ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  $ strong against OUT's coupling
XMr3   R1    X     VDD    VDD  sg13_lv_pmos  w={wrsp}  l=0.13u  ng=1  ad={0.34e-6*wrsp}  as={0.34e-6*wrsp}  pd={2*wrsp+0.68u}  ps={2*wrsp+0.68u}  $ RS up early in track
XMr4   RS    D     R1     VDD  sg13_lv_pmos  w={wrsp}  l=0.13u  ng=1  ad={0.34e-6*wrsp}  as={0.34e-6*wrsp}  pd={2*wrsp+0.68u}  ps={2*wrsp+0.68u}
XMr5   R1    X     VREST  VSS  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u  $ R1 clamp while X is high
* R1 would float while X is high and D's rise would kick it past VDD through XMr4's gate.

*---- restore switch and coupling capacitor ------------------------------------------------
XMs    OUT   RS    VREST  VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1  ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  $ about 1 kohm
XCc    OUT   D     cap_cmim  w={wcap}  l={wcap}                                                                  $ 150 fF at 10u, top plate on OUT
.ends ibacs_boost
