*-------------------------------------------------------------------------------------------
* ibacs_servo.sp            Replica-gain servo, one a rank
*-------------------------------------------------------------------------------------------
.subckt ibacs_servo VDD VSS IREF NBT RB OUT FB wpair=0.5u lpair=0.13u wload=0.75u lload=0.13u smiller=13u
+ wdeg=20u ldeg=0.5u wfix=50u lfix=0.5u lra=4.2u

*---- replica half-rank --------------------------------------------------------------------
* Sizes are the instance's parameters, at the main rank's current densities. FB and OUT are
* one net in the product; the loop bench opens the loop between them.
* Split tails joined by a degeneration rppd pair, as in a degenerated rank: the main rank's
* resistor at its width over the replica's current ratio keeps gm*R alike. The default, about
* 10 ohm in all, is a short within 0.2 % of the replica's gain (an undegenerated rank). The
* loads' series rppd likewise, its default (4 ohm) within 0.2 % of the replica's load.
XMrta  RTA  NBT   VSS  VSS  sg13_lv_nmos  w=2u       l=0.5u     ng=1  ad=0.68p   as=0.68p   pd=4.68u   ps=4.68u   $ 50 uA a side
XMrtb  RTB  NBT   VSS  VSS  sg13_lv_nmos  w=2u       l=0.5u     ng=1  ad=0.68p   as=0.68p   pd=4.68u   ps=4.68u
XRda   RTA  RT    VSS  rppd  w={wdeg}  l={ldeg}  $ degeneration, half
XRdb   RTB  RT    VSS  rppd  w={wdeg}  l={ldeg}
XMra   OA   N1    RTA  VSS  sg13_lv_nmos  w={wpair}  l={lpair}  ng=1  ad={wpair*0.34u}  as={wpair*0.34u}  pd={2*wpair+0.68u}  ps={2*wpair+0.68u}
XMrb   OB   N2    RTB  VSS  sg13_lv_nmos  w={wpair}  l={lpair}  ng=1  ad={wpair*0.34u}  as={wpair*0.34u}  pd={2*wpair+0.68u}  ps={2*wpair+0.68u}
XMla   LA   FB    VDD  VDD  sg13_lv_pmos  w={wload}  l={lload}  ng=1  ad={wload*0.34u}  as={wload*0.34u}  pd={2*wload+0.68u}  ps={2*wload+0.68u}
XMlb   LB   FB    VDD  VDD  sg13_lv_pmos  w={wload}  l={lload}  ng=1  ad={wload*0.34u}  as={wload*0.34u}  pd={2*wload+0.68u}  ps={2*wload+0.68u}
XRla   LA   OA    VSS  rppd  w={wfix}  l={lfix}  $ series load
XRlb   LB   OB    VSS  rppd  w={wfix}  l={lfix}

*---- input and reference steps ------------------------------------------------------------
* The reference step R1-R2 is nested inside the input step N1-N2, so both pairs of the
* amplifier sit at one common mode (about VDD - 0.15 V) and one current sets both steps.
* OUT (VBLr) settles where the replica's gain (OB - OA) / (N1 - N2) is Rt / (Rp + Rt + Rq),
* 8.5k / 10k = 0.85, free of mu_n/mu_p.
XMs    N2   IREF  VSS  VSS  sg13_lv_nmos  w=0.8u     l=0.5u     ng=1  ad=0.272p  as=0.272p  pd=2.28u   ps=2.28u   $ string, 20 uA
XRa    VDD  N1    VSS  rppd  w=0.5u    l={lra}   $ 2.3 kohm at 4.2u, sets common mode: centres the static error
XRp    N1   R1    VSS  rppd  w=0.5u    l=1.3u    $ 0.75 kohm
XRt    R1   R2    VSS  rppd  w=0.5u    l=16.4u   $ 8.5 kohm, target step
XRq    R2   N2    VSS  rppd  w=0.5u    l=1.3u    $ 0.75 kohm; input step 200 mV

*---- error amplifier, first stage ---------------------------------------------------------
* I(X) - I(Y) = gm ((OB - OA) - (R1 - R2)): positive when the replica's gain is high.
XMt1   T1   IREF  VSS  VSS  sg13_lv_nmos  w=4u       l=0.5u     ng=2  ad=0.76p   as=1.36p   pd=4.76u   ps=9.36u   $ 100 uA a pair
XMt2   T2   IREF  VSS  VSS  sg13_lv_nmos  w=4u       l=0.5u     ng=2  ad=0.76p   as=1.36p   pd=4.76u   ps=9.36u
* Pairs 6 um wide, for a low Vgs: it keeps the tails saturated at ss_hot. In triode the
* tails' currents followed the two pairs' common modes apart and the loop rested 5 % low.
XMp1a  X    OB    T1   VSS  sg13_lv_nmos  w=6u       l=2u       ng=4  ad=1.14p   as=1.59p   pd=7.52u   ps=11.12u  $ L 2 um: 1 mV offset is 0.5 % of the step
XMp1b  Y    OA    T1   VSS  sg13_lv_nmos  w=6u       l=2u       ng=4  ad=1.14p   as=1.59p   pd=7.52u   ps=11.12u
XMp2a  X    R2    T2   VSS  sg13_lv_nmos  w=6u       l=2u       ng=4  ad=1.14p   as=1.59p   pd=7.52u   ps=11.12u
XMp2b  Y    R1    T2   VSS  sg13_lv_nmos  w=6u       l=2u       ng=4  ad=1.14p   as=1.59p   pd=7.52u   ps=11.12u
XMmx   X    X     VDD  VDD  sg13_lv_pmos  w=80u      l=0.5u     ng=8  ad=15.2p   as=18.2p   pd=83.04u  ps=103.6u  $ mirror, near weak inversion
XMmy   Y    X     VDD  VDD  sg13_lv_pmos  w=80u      l=0.5u     ng=8  ad=15.2p   as=18.2p   pd=83.04u  ps=103.6u
* The replica's step peaks with VBL and collapses as its loads near off; read alone, the
* collapse looks like low gain and would hold VBL high for good. The guard pulls Y up (VBL
* down) whenever OA falls far below its normal level, so the loop has one stable state.
XMgd   Y    OA    VDD  VDD  sg13_lv_pmos  w=2u       l=0.5u     ng=1  ad=0.68p   as=0.68p   pd=4.68u   ps=4.68u   $ guard, off near VDD - 0.2 V

*---- second stage and follower ------------------------------------------------------------
XMcs   W    Y     VDD  VDD  sg13_lv_pmos  w=40u      l=0.5u     ng=4  ad=7.6p    as=10.6p   pd=41.52u  ps=62.12u  $ 50 uA, mirror's density
XMcl   W    IREF  VSS  VSS  sg13_lv_nmos  w=2u       l=0.5u     ng=1  ad=0.68p   as=0.68p   pd=4.68u   ps=4.68u   $ 50 uA sink
XMsf   VDD  W     OUT  VSS  sg13_lv_nmos  w=8u       l=0.13u    ng=4  ad=1.52p   as=2.12p   pd=9.52u   ps=14.12u  $ follower to VBLr, low Vgs: W's headroom
XMsk   OUT  IREF  VSS  VSS  sg13_lv_nmos  w=6u       l=0.5u     ng=2  ad=1.14p   as=2.04p   pd=6.76u   ps=13.36u  $ follower sink, about 120 uA
* The follower's pole gm_sf / C_VBL (C_VBL about 0.35 pF in ibacs_bias) is the loop's second
* pole. Above the zero 1 / (Rz Cc) the loop gain flattens near gm_pair * Rz; with high-extreme
* passives and fast devices (ff, 1.32 V, -40 C, wcs) a 7 kohm Rz let it cross past the
* follower's pole (26 deg). A short Rz, a larger Cc and a 120 uA follower keep 73 deg or more
* at the locked corners and their crossings.
XCc    WZ   Y     cap_cmim  w={smiller}  l={1.7*smiller}  $ Miller capacitor, 0.43 pF at 13 um
XRz    W    WZ    VSS  rppd  w=0.5u    l=6.5u    $ 3.4 kohm nulling resistor

*---- reset park ---------------------------------------------------------------------------
* RB high (RSTN low) pulls OUT near VSS, ties Y to X and parks W on a diode at the
* follower's threshold: the loop starts from low gain, with no wind-up after release.
XMrs   OUT  RB    VSS  VSS  sg13_lv_nmos  w=2u       l=0.13u    ng=1  ad=0.68p   as=0.68p   pd=4.68u   ps=4.68u
XMyx   Y    RB    X    VSS  sg13_lv_nmos  w=1u       l=0.13u    ng=1  ad=0.34p   as=0.34p   pd=2.68u   ps=2.68u
XMrw   W    RB    WR   VSS  sg13_lv_nmos  w=1u       l=0.13u    ng=1  ad=0.34p   as=0.34p   pd=2.68u   ps=2.68u
XMwd   WR   WR    VSS  VSS  sg13_lv_nmos  w=4u       l=0.13u    ng=2  ad=0.76p   as=1.36p   pd=4.76u   ps=9.36u   $ diode, half the follower

*---- estimated wire loads (schematic only) ------------------------------------------------
XCw1   OA   VSS   cparasitic  c=2f
XCw2   OB   VSS   cparasitic  c=2f
XCw3   Y    VSS   cparasitic  c=3f
XCw4   W    VSS   cparasitic  c=3f
.ends ibacs_servo
