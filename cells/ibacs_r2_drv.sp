*-----------------------------------------------------------------------------------------------
* ibacs_r2_drv.sp          Rank-2 retiming, blank, windows and boosted drivers
*-----------------------------------------------------------------------------------------------
.subckt ibacs_r2_drv VDD VSS CK RSTN EN0 EN1 EN2 EN3 G0 G1 G2 G3 GL0 GL1 GL2 GL3 GD VBL2 VBC2 PH0 PH1 PH2 PH3
+ TR0 TR1 TR2 TR3

*---- local clock ------------------------------------------------------------------------------
* CKL and CKN from one node: an inverter and an always-on pass gate.
XMc1   CKX   CK    VSS   VSS  sg13_lv_nmos  w=2u    l=0.13u ng=1  ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  $ CK input inverter CKX = !CK; with the blank gate the CK pin sees about 20 fF
XMc2   CKX   CK    VDD   VDD  sg13_lv_pmos  w=4u    l=0.13u ng=1  ad=1.36p   as=1.36p   pd=8.68u  ps=8.68u
XMc3   CKL   CKX   VSS   VSS  sg13_lv_nmos  w=3u    l=0.13u ng=1  ad=1.02p   as=1.02p   pd=6.68u  ps=6.68u  $ CKL = CK: 4 flops (about 12 fF) and the delay line
XMc4   CKL   CKX   VDD   VDD  sg13_lv_pmos  w=6u    l=0.13u ng=1  ad=2.04p   as=2.04p   pd=12.68u ps=12.68u
XMc5   CKN   VDD   CKX   VSS  sg13_lv_nmos  w=2u    l=0.13u ng=1  ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  $ CKN = CKX through an always-on pass gate, with the inverter's delay: CKL and CKN switch together, so the flops' gates inject equal and opposite charge
XMc6   CKN   VSS   CKX   VDD  sg13_lv_pmos  w=4u    l=0.13u ng=1  ad=1.36p   as=1.36p   pd=8.68u  ps=8.68u

*---- retiming flop 0 --------------------------------------------------------------------------
XMf0a  A0    CKN   EN0   VSS  sg13_lv_nmos  w=0.3u  l=0.13u ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u  $ master input gate, on while CK is low; minimum
XMf0b  A0    CKL   EN0   VDD  sg13_lv_pmos  w=0.6u  l=0.13u ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u
XMf0c  AB0   A0    VSS   VSS  sg13_lv_nmos  w=1u    l=0.13u ng=1  ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  $ master inverter AB = !EN: drives the slave gate and S (about 5 fF)
XMf0d  AB0   A0    VDD   VDD  sg13_lv_pmos  w=2u    l=0.13u ng=1  ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u
XMf0e  AF0   AB0   VSS   VSS  sg13_lv_nmos  w=0.3u  l=0.13u ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u  $ master keeper inverter and its gate, on while CK is high: static hold; minimum, it only holds
XMf0f  AF0   AB0   VDD   VDD  sg13_lv_pmos  w=0.6u  l=0.13u ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u
XMf0g  A0    CKL   AF0   VSS  sg13_lv_nmos  w=0.3u  l=0.13u ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
XMf0h  A0    CKN   AF0   VDD  sg13_lv_pmos  w=0.6u  l=0.13u ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u
XMf0i  S0    CKL   AB0   VSS  sg13_lv_nmos  w=1u    l=0.13u ng=1  ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  $ slave gate, on while CK is high: S = AB = !EN; 1 / 2 um, it sets the clock-to-Q
XMf0j  S0    CKN   AB0   VDD  sg13_lv_pmos  w=2u    l=0.13u ng=1  ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u
XMf0k  R0    S0    VSS   VSS  sg13_lv_nmos  w=0.8u  l=0.13u ng=1  ad=0.272p  as=0.272p  pd=2.28u  ps=2.28u  $ slave inverter, the flop output R = EN: one NAND input (about 3 fF)
XMf0l  R0    S0    VDD   VDD  sg13_lv_pmos  w=1.6u  l=0.13u ng=1  ad=0.544p  as=0.544p  pd=3.88u  ps=3.88u
XMf0m  SF0   R0    VSS   VSS  sg13_lv_nmos  w=2.5u  l=0.13u ng=1  ad=0.85p   as=0.85p   pd=5.68u  ps=5.68u  $ slave keeper inverter SF = !R, also the source of the window's pull-down (2.5 um: it sinks WP at the opening); its gate below is on while CK is low
XMf0n  SF0   R0    VDD   VDD  sg13_lv_pmos  w=1u    l=0.13u ng=1  ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u
XMf0o  S0    CKN   SF0   VSS  sg13_lv_nmos  w=0.3u  l=0.13u ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
XMf0p  S0    CKL   SF0   VDD  sg13_lv_pmos  w=0.6u  l=0.13u ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u

*---- retiming flop 1 --------------------------------------------------------------------------
XMf1a  A1    CKN   EN1   VSS  sg13_lv_nmos  w=0.3u  l=0.13u ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
XMf1b  A1    CKL   EN1   VDD  sg13_lv_pmos  w=0.6u  l=0.13u ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u
XMf1c  AB1   A1    VSS   VSS  sg13_lv_nmos  w=1u    l=0.13u ng=1  ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u
XMf1d  AB1   A1    VDD   VDD  sg13_lv_pmos  w=2u    l=0.13u ng=1  ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u
XMf1e  AF1   AB1   VSS   VSS  sg13_lv_nmos  w=0.3u  l=0.13u ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
XMf1f  AF1   AB1   VDD   VDD  sg13_lv_pmos  w=0.6u  l=0.13u ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u
XMf1g  A1    CKL   AF1   VSS  sg13_lv_nmos  w=0.3u  l=0.13u ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
XMf1h  A1    CKN   AF1   VDD  sg13_lv_pmos  w=0.6u  l=0.13u ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u
XMf1i  S1    CKL   AB1   VSS  sg13_lv_nmos  w=1u    l=0.13u ng=1  ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u
XMf1j  S1    CKN   AB1   VDD  sg13_lv_pmos  w=2u    l=0.13u ng=1  ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u
XMf1k  R1    S1    VSS   VSS  sg13_lv_nmos  w=0.8u  l=0.13u ng=1  ad=0.272p  as=0.272p  pd=2.28u  ps=2.28u
XMf1l  R1    S1    VDD   VDD  sg13_lv_pmos  w=1.6u  l=0.13u ng=1  ad=0.544p  as=0.544p  pd=3.88u  ps=3.88u
XMf1m  SF1   R1    VSS   VSS  sg13_lv_nmos  w=2.5u  l=0.13u ng=1  ad=0.85p   as=0.85p   pd=5.68u  ps=5.68u
XMf1n  SF1   R1    VDD   VDD  sg13_lv_pmos  w=1u    l=0.13u ng=1  ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u
XMf1o  S1    CKN   SF1   VSS  sg13_lv_nmos  w=0.3u  l=0.13u ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
XMf1p  S1    CKL   SF1   VDD  sg13_lv_pmos  w=0.6u  l=0.13u ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u

*---- retiming flop 2 --------------------------------------------------------------------------
XMf2a  A2    CKN   EN2   VSS  sg13_lv_nmos  w=0.3u  l=0.13u ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
XMf2b  A2    CKL   EN2   VDD  sg13_lv_pmos  w=0.6u  l=0.13u ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u
XMf2c  AB2   A2    VSS   VSS  sg13_lv_nmos  w=1u    l=0.13u ng=1  ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u
XMf2d  AB2   A2    VDD   VDD  sg13_lv_pmos  w=2u    l=0.13u ng=1  ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u
XMf2e  AF2   AB2   VSS   VSS  sg13_lv_nmos  w=0.3u  l=0.13u ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
XMf2f  AF2   AB2   VDD   VDD  sg13_lv_pmos  w=0.6u  l=0.13u ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u
XMf2g  A2    CKL   AF2   VSS  sg13_lv_nmos  w=0.3u  l=0.13u ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
XMf2h  A2    CKN   AF2   VDD  sg13_lv_pmos  w=0.6u  l=0.13u ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u
XMf2i  S2    CKL   AB2   VSS  sg13_lv_nmos  w=1u    l=0.13u ng=1  ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u
XMf2j  S2    CKN   AB2   VDD  sg13_lv_pmos  w=2u    l=0.13u ng=1  ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u
XMf2k  R2    S2    VSS   VSS  sg13_lv_nmos  w=0.8u  l=0.13u ng=1  ad=0.272p  as=0.272p  pd=2.28u  ps=2.28u
XMf2l  R2    S2    VDD   VDD  sg13_lv_pmos  w=1.6u  l=0.13u ng=1  ad=0.544p  as=0.544p  pd=3.88u  ps=3.88u
XMf2m  SF2   R2    VSS   VSS  sg13_lv_nmos  w=2.5u  l=0.13u ng=1  ad=0.85p   as=0.85p   pd=5.68u  ps=5.68u
XMf2n  SF2   R2    VDD   VDD  sg13_lv_pmos  w=1u    l=0.13u ng=1  ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u
XMf2o  S2    CKN   SF2   VSS  sg13_lv_nmos  w=0.3u  l=0.13u ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
XMf2p  S2    CKL   SF2   VDD  sg13_lv_pmos  w=0.6u  l=0.13u ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u

*---- retiming flop 3 --------------------------------------------------------------------------
XMf3a  A3    CKN   EN3   VSS  sg13_lv_nmos  w=0.3u  l=0.13u ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
XMf3b  A3    CKL   EN3   VDD  sg13_lv_pmos  w=0.6u  l=0.13u ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u
XMf3c  AB3   A3    VSS   VSS  sg13_lv_nmos  w=1u    l=0.13u ng=1  ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u
XMf3d  AB3   A3    VDD   VDD  sg13_lv_pmos  w=2u    l=0.13u ng=1  ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u
XMf3e  AF3   AB3   VSS   VSS  sg13_lv_nmos  w=0.3u  l=0.13u ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
XMf3f  AF3   AB3   VDD   VDD  sg13_lv_pmos  w=0.6u  l=0.13u ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u
XMf3g  A3    CKL   AF3   VSS  sg13_lv_nmos  w=0.3u  l=0.13u ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
XMf3h  A3    CKN   AF3   VDD  sg13_lv_pmos  w=0.6u  l=0.13u ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u
XMf3i  S3    CKL   AB3   VSS  sg13_lv_nmos  w=1u    l=0.13u ng=1  ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u
XMf3j  S3    CKN   AB3   VDD  sg13_lv_pmos  w=2u    l=0.13u ng=1  ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u
XMf3k  R3    S3    VSS   VSS  sg13_lv_nmos  w=0.8u  l=0.13u ng=1  ad=0.272p  as=0.272p  pd=2.28u  ps=2.28u
XMf3l  R3    S3    VDD   VDD  sg13_lv_pmos  w=1.6u  l=0.13u ng=1  ad=0.544p  as=0.544p  pd=3.88u  ps=3.88u
XMf3m  SF3   R3    VSS   VSS  sg13_lv_nmos  w=2.5u  l=0.13u ng=1  ad=0.85p   as=0.85p   pd=5.68u  ps=5.68u
XMf3n  SF3   R3    VDD   VDD  sg13_lv_pmos  w=1u    l=0.13u ng=1  ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u
XMf3o  S3    CKN   SF3   VSS  sg13_lv_nmos  w=0.3u  l=0.13u ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
XMf3p  S3    CKL   SF3   VDD  sg13_lv_pmos  w=0.6u  l=0.13u ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u

*---- blank ------------------------------------------------------------------------------------
* BLB low for d from each CK rise and in reset; d tracks the flops' clock-to-Q.
XMd0n  DL1   CKL   VSS   VSS  sg13_lv_nmos  w=0.3u  l=0.13u ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u  $ delay line, 3 inverters from CKL (CKD = !CK): the same L and kind of stage as the flop, so d tracks clock-to-Q; minimum but the last, which drives the blank gate's 16 um of CKD devices
XMd0p  DL1   CKL   VDD   VDD  sg13_lv_pmos  w=0.6u  l=0.13u ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u
XMd1n  DL2   DL1   VSS   VSS  sg13_lv_nmos  w=0.3u  l=0.13u ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
XMd1p  DL2   DL1   VDD   VDD  sg13_lv_pmos  w=0.6u  l=0.13u ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u
XMd2n  CKD   DL2   VSS   VSS  sg13_lv_nmos  w=2u    l=0.13u ng=1  ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  $ 2 um holds CKD while reset discharges BL2 under XMb5's gate
XMd2p  CKD   DL2   VDD   VDD  sg13_lv_pmos  w=4u    l=0.13u ng=1  ad=1.36p   as=1.36p   pd=8.68u  ps=8.68u
XMr1   RSTB  RSTN  VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u ng=1  ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  $ RSTB = !RSTN: static; 0.5 um holds RSTB against the AOI's gate coupling
XMr2   RSTB  RSTN  VDD   VDD  sg13_lv_pmos  w=1u    l=0.13u ng=1  ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u
XMb1   BLB   CK    BL1   VSS  sg13_lv_nmos  w=6u    l=0.13u ng=3  ad=1.44p   as=1.44p   pd=9.44u  ps=9.44u  $ BLB = !(CK.CKD + RSTB): stage 1 of the closing path; CK next to the output, 6 um: it closes all four windows (about 35 fF)
XMb2   BL1   CKD   VSS   VSS  sg13_lv_nmos  w=6u    l=0.13u ng=3  ad=1.44p   as=1.44p   pd=9.44u  ps=9.44u
XMb3   BLB   RSTB  VSS   VSS  sg13_lv_nmos  w=2u    l=0.13u ng=1  ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  $ reset holds the blank on: all windows shut while RSTN is low; 2 um holds BLB against the CK device's gate coupling
XMb4   BLB   CK    BL2   VDD  sg13_lv_pmos  w=0.6u  l=0.13u ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u  $ CK pull-up: only while CK is low, when CKD is high anyway; minimum, it keeps the CK pin light
XMb5   BLB   CKD   BL2   VDD  sg13_lv_pmos  w=10u   l=0.13u ng=5  ad=2.2p    as=2.2p    pd=14.2u  ps=14.2u  $ blank end (window opening): CKD falls, BLB rises through two in series, 10 um each
XMb6   BL2   RSTB  VDD   VDD  sg13_lv_pmos  w=10u   l=0.13u ng=5  ad=2.2p    as=2.2p    pd=14.2u  ps=14.2u  $ reset device on the VDD side: BL2 stays at VDD, so RSTB is not kicked by BLB's swing
XMb7   BL2   RSTB  VSS   VSS  sg13_lv_nmos  w=1u    l=0.13u ng=1  ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  $ BL2 to VSS in reset: no floating node under the clock's pull-ups

*---- branch 0 ---------------------------------------------------------------------------------
XMw0a  WP0   BLB   SF0   VSS  sg13_lv_nmos  w=1.8u  l=0.13u ng=1  ad=0.612p  as=0.612p  pd=4.28u  ps=4.28u  $ WP = !(R.BLB): pull-down from SF = !R, a driven node, not a series stack, so no middle node floats; on once the blank ends, for R = 1 only; 1.8 um for the opening edge
XMw0b  WP0   BLB   VDD   VDD  sg13_lv_pmos  w=3u    l=0.13u ng=2  ad=0.57p   as=1.02p   pd=3.76u  ps=7.36u  $ BLB pull-up: the window-closing edge, 3 um into the final stage and, through the pass gate, WB
XMw0c  WP0   R0    VDD   VDD  sg13_lv_pmos  w=0.6u  l=0.13u ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u  $ R pull-up: R falls inside the blank, not critical
XMs0a  W0    WP0   VSS   VSS  sg13_lv_nmos  w=2u    l=0.16u ng=1  ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  $ W = !WP: edge of the two load boosts
XMs0b  W0    WP0   VDD   VDD  sg13_lv_pmos  w=3u    l=0.16u ng=1  ad=1.02p   as=1.02p   pd=6.68u  ps=6.68u
XMs0c  WB0   VDD   WP0   VSS  sg13_lv_nmos  w=0.4u  l=0.16u ng=1  ad=0.136p  as=0.136p  pd=1.48u  ps=1.48u  $ WB = WP through a weak pass gate: Gk falls after GD starts up, so the two cross at mid-swing at every corner
XMs0d  WB0   VSS   WP0   VDD  sg13_lv_pmos  w=0.85u l=0.16u ng=1  ad=0.289p  as=0.289p  pd=2.38u  ps=2.38u
XMp0a  GB0   W0    VSS   VSS  sg13_lv_nmos  w=1u    l=0.13u ng=1  ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  $ GB = !W, low in the window: input of the gap driver and of the phase delay
XMp0b  GB0   W0    VDD   VDD  sg13_lv_pmos  w=2u    l=0.13u ng=1  ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u
XMp0c  PX0   GB0   VSS   VSS  sg13_lv_nmos  w=0.3u  l=0.16u ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u  $ phase delay, two minimum inverters at L = 0.16 um: PH falls only after Gk has fallen (OUTk is held from PH's fall)
XMp0d  PX0   GB0   VDD   VDD  sg13_lv_pmos  w=0.6u  l=0.16u ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u
XMp0e  PY0   PX0   VSS   VSS  sg13_lv_nmos  w=0.6u  l=0.16u ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u  $ 0.6 um: loads PX, so PX's output does not kick past the rails
XMp0f  PY0   PX0   VDD   VDD  sg13_lv_pmos  w=1.2u  l=0.16u ng=1  ad=0.408p  as=0.408p  pd=3.08u  ps=3.08u
XMp0g  PH0   PY0   VSS   VSS  sg13_lv_nmos  w=0.8u  l=0.13u ng=1  ad=0.272p  as=0.272p  pd=2.28u  ps=2.28u  $ phase output PH = !GB delayed, high in the window: 30 fF of users, about 60 ps edges
XMp0h  PH0   PY0   VDD   VDD  sg13_lv_pmos  w=1.6u  l=0.13u ng=1  ad=0.544p  as=0.544p  pd=3.88u  ps=3.88u
Xg0 VDD VSS WB0 RSTN G0 VBC2 ibacs_boost  $ cascode gate: VBC2 + k*VDD (on) while WB is low, VBC2 (off) otherwise
Xl0 VDD VSS W0 RSTN GL0 VBL2 ibacs_boost  $ load gate: VBL2 (on) while W is high, VBL2 + k*VDD (off) otherwise
Xl0b VDD VSS W0 RSTN GL0 VBL2 ibacs_boost  $ second load boost: the 0.2 um loads' gate needs 300 fF for k near 0.8
XMt0a  WT0   W0    VSS   VSS  sg13_lv_nmos  w=0.3u  l=0.13u ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u  $ W tap, minimum: W is the load boosts' edge (WA carries the same load)
XMt0b  WT0   W0    VDD   VDD  sg13_lv_pmos  w=0.6u  l=0.13u ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u
XMt0e  TR0   PY0   TN0   VSS  sg13_lv_nmos  w=1u    l=0.13u ng=1  ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  $ trim enable TR = W + !PY: on from the window's opening, off as PH falls. PY, the later input, next to the output: in the window TN stays near VSS (-0.04 V at ss_cold), not kicked 0.25 V below it
XMt0f  TN0   WT0   VSS   VSS  sg13_lv_nmos  w=1u    l=0.13u ng=1  ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u
XMt0g  TR0   WT0   VDD   VDD  sg13_lv_pmos  w=1u    l=0.13u ng=1  ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u
XMt0h  TR0   PY0   VDD   VDD  sg13_lv_pmos  w=1u    l=0.13u ng=1  ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u

*---- branch 1 ---------------------------------------------------------------------------------
XMw1a  WP1   BLB   SF1   VSS  sg13_lv_nmos  w=1.8u  l=0.13u ng=1  ad=0.612p  as=0.612p  pd=4.28u  ps=4.28u
XMw1b  WP1   BLB   VDD   VDD  sg13_lv_pmos  w=3u    l=0.13u ng=2  ad=0.57p   as=1.02p   pd=3.76u  ps=7.36u
XMw1c  WP1   R1    VDD   VDD  sg13_lv_pmos  w=0.6u  l=0.13u ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u
XMs1a  W1    WP1   VSS   VSS  sg13_lv_nmos  w=2u    l=0.16u ng=1  ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u
XMs1b  W1    WP1   VDD   VDD  sg13_lv_pmos  w=3u    l=0.16u ng=1  ad=1.02p   as=1.02p   pd=6.68u  ps=6.68u
XMs1c  WB1   VDD   WP1   VSS  sg13_lv_nmos  w=0.4u  l=0.16u ng=1  ad=0.136p  as=0.136p  pd=1.48u  ps=1.48u
XMs1d  WB1   VSS   WP1   VDD  sg13_lv_pmos  w=0.85u l=0.16u ng=1  ad=0.289p  as=0.289p  pd=2.38u  ps=2.38u
XMp1a  GB1   W1    VSS   VSS  sg13_lv_nmos  w=1u    l=0.13u ng=1  ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u
XMp1b  GB1   W1    VDD   VDD  sg13_lv_pmos  w=2u    l=0.13u ng=1  ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u
XMp1c  PX1   GB1   VSS   VSS  sg13_lv_nmos  w=0.3u  l=0.16u ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
XMp1d  PX1   GB1   VDD   VDD  sg13_lv_pmos  w=0.6u  l=0.16u ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u
XMp1e  PY1   PX1   VSS   VSS  sg13_lv_nmos  w=0.6u  l=0.16u ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u
XMp1f  PY1   PX1   VDD   VDD  sg13_lv_pmos  w=1.2u  l=0.16u ng=1  ad=0.408p  as=0.408p  pd=3.08u  ps=3.08u
XMp1g  PH1   PY1   VSS   VSS  sg13_lv_nmos  w=0.8u  l=0.13u ng=1  ad=0.272p  as=0.272p  pd=2.28u  ps=2.28u
XMp1h  PH1   PY1   VDD   VDD  sg13_lv_pmos  w=1.6u  l=0.13u ng=1  ad=0.544p  as=0.544p  pd=3.88u  ps=3.88u
Xg1 VDD VSS WB1 RSTN G1 VBC2 ibacs_boost  $ cascode gate: VBC2 + k*VDD (on) while WB is low, VBC2 (off) otherwise
Xl1 VDD VSS W1 RSTN GL1 VBL2 ibacs_boost  $ load gate: VBL2 (on) while W is high, VBL2 + k*VDD (off) otherwise
Xl1b VDD VSS W1 RSTN GL1 VBL2 ibacs_boost
XMt1a  WT1   W1    VSS   VSS  sg13_lv_nmos  w=0.3u  l=0.13u ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
XMt1b  WT1   W1    VDD   VDD  sg13_lv_pmos  w=0.6u  l=0.13u ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u
XMt1e  TR1   PY1   TN1   VSS  sg13_lv_nmos  w=1u    l=0.13u ng=1  ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u
XMt1f  TN1   WT1   VSS   VSS  sg13_lv_nmos  w=1u    l=0.13u ng=1  ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u
XMt1g  TR1   WT1   VDD   VDD  sg13_lv_pmos  w=1u    l=0.13u ng=1  ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u
XMt1h  TR1   PY1   VDD   VDD  sg13_lv_pmos  w=1u    l=0.13u ng=1  ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u

*---- branch 2 ---------------------------------------------------------------------------------
XMw2a  WP2   BLB   SF2   VSS  sg13_lv_nmos  w=1.8u  l=0.13u ng=1  ad=0.612p  as=0.612p  pd=4.28u  ps=4.28u
XMw2b  WP2   BLB   VDD   VDD  sg13_lv_pmos  w=3u    l=0.13u ng=2  ad=0.57p   as=1.02p   pd=3.76u  ps=7.36u
XMw2c  WP2   R2    VDD   VDD  sg13_lv_pmos  w=0.6u  l=0.13u ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u
XMs2a  W2    WP2   VSS   VSS  sg13_lv_nmos  w=2u    l=0.16u ng=1  ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u
XMs2b  W2    WP2   VDD   VDD  sg13_lv_pmos  w=3u    l=0.16u ng=1  ad=1.02p   as=1.02p   pd=6.68u  ps=6.68u
XMs2c  WB2   VDD   WP2   VSS  sg13_lv_nmos  w=0.4u  l=0.16u ng=1  ad=0.136p  as=0.136p  pd=1.48u  ps=1.48u
XMs2d  WB2   VSS   WP2   VDD  sg13_lv_pmos  w=0.85u l=0.16u ng=1  ad=0.289p  as=0.289p  pd=2.38u  ps=2.38u
XMp2a  GB2   W2    VSS   VSS  sg13_lv_nmos  w=1u    l=0.13u ng=1  ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u
XMp2b  GB2   W2    VDD   VDD  sg13_lv_pmos  w=2u    l=0.13u ng=1  ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u
XMp2c  PX2   GB2   VSS   VSS  sg13_lv_nmos  w=0.3u  l=0.16u ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
XMp2d  PX2   GB2   VDD   VDD  sg13_lv_pmos  w=0.6u  l=0.16u ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u
XMp2e  PY2   PX2   VSS   VSS  sg13_lv_nmos  w=0.6u  l=0.16u ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u
XMp2f  PY2   PX2   VDD   VDD  sg13_lv_pmos  w=1.2u  l=0.16u ng=1  ad=0.408p  as=0.408p  pd=3.08u  ps=3.08u
XMp2g  PH2   PY2   VSS   VSS  sg13_lv_nmos  w=0.8u  l=0.13u ng=1  ad=0.272p  as=0.272p  pd=2.28u  ps=2.28u
XMp2h  PH2   PY2   VDD   VDD  sg13_lv_pmos  w=1.6u  l=0.13u ng=1  ad=0.544p  as=0.544p  pd=3.88u  ps=3.88u
Xg2 VDD VSS WB2 RSTN G2 VBC2 ibacs_boost  $ cascode gate: VBC2 + k*VDD (on) while WB is low, VBC2 (off) otherwise
Xl2 VDD VSS W2 RSTN GL2 VBL2 ibacs_boost  $ load gate: VBL2 (on) while W is high, VBL2 + k*VDD (off) otherwise
Xl2b VDD VSS W2 RSTN GL2 VBL2 ibacs_boost
XMt2a  WT2   W2    VSS   VSS  sg13_lv_nmos  w=0.3u  l=0.13u ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
XMt2b  WT2   W2    VDD   VDD  sg13_lv_pmos  w=0.6u  l=0.13u ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u
XMt2e  TR2   PY2   TN2   VSS  sg13_lv_nmos  w=1u    l=0.13u ng=1  ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u
XMt2f  TN2   WT2   VSS   VSS  sg13_lv_nmos  w=1u    l=0.13u ng=1  ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u
XMt2g  TR2   WT2   VDD   VDD  sg13_lv_pmos  w=1u    l=0.13u ng=1  ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u
XMt2h  TR2   PY2   VDD   VDD  sg13_lv_pmos  w=1u    l=0.13u ng=1  ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u

*---- branch 3 ---------------------------------------------------------------------------------
XMw3a  WP3   BLB   SF3   VSS  sg13_lv_nmos  w=1.8u  l=0.13u ng=1  ad=0.612p  as=0.612p  pd=4.28u  ps=4.28u
XMw3b  WP3   BLB   VDD   VDD  sg13_lv_pmos  w=3u    l=0.13u ng=2  ad=0.57p   as=1.02p   pd=3.76u  ps=7.36u
XMw3c  WP3   R3    VDD   VDD  sg13_lv_pmos  w=0.6u  l=0.13u ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u
XMs3a  W3    WP3   VSS   VSS  sg13_lv_nmos  w=2u    l=0.16u ng=1  ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u
XMs3b  W3    WP3   VDD   VDD  sg13_lv_pmos  w=3u    l=0.16u ng=1  ad=1.02p   as=1.02p   pd=6.68u  ps=6.68u
XMs3c  WB3   VDD   WP3   VSS  sg13_lv_nmos  w=0.4u  l=0.16u ng=1  ad=0.136p  as=0.136p  pd=1.48u  ps=1.48u
XMs3d  WB3   VSS   WP3   VDD  sg13_lv_pmos  w=0.85u l=0.16u ng=1  ad=0.289p  as=0.289p  pd=2.38u  ps=2.38u
XMp3a  GB3   W3    VSS   VSS  sg13_lv_nmos  w=1u    l=0.13u ng=1  ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u
XMp3b  GB3   W3    VDD   VDD  sg13_lv_pmos  w=2u    l=0.13u ng=1  ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u
XMp3c  PX3   GB3   VSS   VSS  sg13_lv_nmos  w=0.3u  l=0.16u ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
XMp3d  PX3   GB3   VDD   VDD  sg13_lv_pmos  w=0.6u  l=0.16u ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u
XMp3e  PY3   PX3   VSS   VSS  sg13_lv_nmos  w=0.6u  l=0.16u ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u
XMp3f  PY3   PX3   VDD   VDD  sg13_lv_pmos  w=1.2u  l=0.16u ng=1  ad=0.408p  as=0.408p  pd=3.08u  ps=3.08u
XMp3g  PH3   PY3   VSS   VSS  sg13_lv_nmos  w=0.8u  l=0.13u ng=1  ad=0.272p  as=0.272p  pd=2.28u  ps=2.28u
XMp3h  PH3   PY3   VDD   VDD  sg13_lv_pmos  w=1.6u  l=0.13u ng=1  ad=0.544p  as=0.544p  pd=3.88u  ps=3.88u
Xg3 VDD VSS WB3 RSTN G3 VBC2 ibacs_boost  $ cascode gate: VBC2 + k*VDD (on) while WB is low, VBC2 (off) otherwise
Xl3 VDD VSS W3 RSTN GL3 VBL2 ibacs_boost  $ load gate: VBL2 (on) while W is high, VBL2 + k*VDD (off) otherwise
Xl3b VDD VSS W3 RSTN GL3 VBL2 ibacs_boost
XMt3a  WT3   W3    VSS   VSS  sg13_lv_nmos  w=0.3u  l=0.13u ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
XMt3b  WT3   W3    VDD   VDD  sg13_lv_pmos  w=0.6u  l=0.13u ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u
XMt3e  TR3   PY3   TN3   VSS  sg13_lv_nmos  w=1u    l=0.13u ng=1  ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u
XMt3f  TN3   WT3   VSS   VSS  sg13_lv_nmos  w=1u    l=0.13u ng=1  ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u
XMt3g  TR3   WT3   VDD   VDD  sg13_lv_pmos  w=1u    l=0.13u ng=1  ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u
XMt3h  TR3   PY3   VDD   VDD  sg13_lv_pmos  w=1u    l=0.13u ng=1  ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u

*---- gap window -------------------------------------------------------------------------------
* Any window open, built as a branch's stages: GD rises with GLk and crosses Gk at mid-swing.
XMo0   SFA   R0    VSS   VSS  sg13_lv_nmos  w=1u    l=0.13u ng=1  ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  $ SFA = NOR(R0..R3): static low once the ring runs; sinks the ANYWP pull-down
XMo1   SFA   R1    VSS   VSS  sg13_lv_nmos  w=1u    l=0.13u ng=1  ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u
XMo2   SFA   R2    VSS   VSS  sg13_lv_nmos  w=1u    l=0.13u ng=1  ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u
XMo3   SFA   R3    VSS   VSS  sg13_lv_nmos  w=1u    l=0.13u ng=1  ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u
XMo4   SFA   R0    SO1   VDD  sg13_lv_pmos  w=0.5u  l=0.13u ng=1  ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  $ series pull-up, static: only while no R is set (reset, ring start)
XMo5   SO1   R1    SO2   VDD  sg13_lv_pmos  w=0.5u  l=0.13u ng=1  ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u
XMo6   SO2   R2    SO3   VDD  sg13_lv_pmos  w=0.5u  l=0.13u ng=1  ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u
XMo7   SO3   R3    VDD   VDD  sg13_lv_pmos  w=0.5u  l=0.13u ng=1  ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u
XMo8   RA    SFA   VSS   VSS  sg13_lv_nmos  w=0.3u  l=0.13u ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u  $ RA = R0 + R1 + R2 + R3
XMo9   RA    SFA   VDD   VDD  sg13_lv_pmos  w=0.6u  l=0.13u ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u
XMwaa  WPA   BLB   SFA   VSS  sg13_lv_nmos  w=1.8u  l=0.13u ng=1  ad=0.612p  as=0.612p  pd=4.28u  ps=4.28u  $ WPA = !(RA.BLB): the branches' WP stage
XMwab  WPA   BLB   VDD   VDD  sg13_lv_pmos  w=3u    l=0.13u ng=2  ad=0.57p   as=1.02p   pd=3.76u  ps=7.36u
XMwac  WPA   RA    VDD   VDD  sg13_lv_pmos  w=0.6u  l=0.13u ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u
XMsaa  WA    WPA   VSS   VSS  sg13_lv_nmos  w=2u    l=0.16u ng=1  ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u  $ WA = !WPA: the branches' W inverter, so GD rises with GLk
XMsab  WA    WPA   VDD   VDD  sg13_lv_pmos  w=3u    l=0.16u ng=1  ad=1.02p   as=1.02p   pd=6.68u  ps=6.68u
XMsac  WBA   VDD   WPA   VSS  sg13_lv_nmos  w=0.4u  l=0.16u ng=1  ad=0.136p  as=0.136p  pd=1.48u  ps=1.48u  $ dummy pass gate: WPA loaded as WP
XMsad  WBA   VSS   WPA   VDD  sg13_lv_pmos  w=0.85u l=0.16u ng=1  ad=0.289p  as=0.289p  pd=2.38u  ps=2.38u
XMpaa  GBA   WA    VSS   VSS  sg13_lv_nmos  w=1u    l=0.13u ng=1  ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  $ dummy GB inverter: WA loaded as W
XMpab  GBA   WA    VDD   VDD  sg13_lv_pmos  w=2u    l=0.13u ng=1  ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u
Xgd VDD VSS WA RSTN GD VBC2 ibacs_boost  $ gap cascode gate: VBC2 + k*VDD (on) while no window is open, VBC2 (off) in a window and in reset
XMba   VSS   WBA   VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u ng=1  ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  $ dummy boost input: WBA loaded as WB
XMbb   VDD   WBA   VDD   VDD  sg13_lv_pmos  w=1.5u  l=0.13u ng=1  ad=0.51p   as=0.51p   pd=3.68u  ps=3.68u
XMbc  VSS   WA    VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u ng=1  ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  $ dummy boost input: WA loaded as W (two load boosts)
XMbd  VDD   WA    VDD   VDD  sg13_lv_pmos  w=1.5u  l=0.13u ng=1  ad=0.51p   as=0.51p   pd=3.68u  ps=3.68u
XMbe   WTA   WA    VSS   VSS  sg13_lv_nmos  w=0.3u  l=0.13u ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u  $ dummy W tap: WA loaded as W
XMbf   WTA   WA    VDD   VDD  sg13_lv_pmos  w=0.6u  l=0.13u ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u

*---- estimated wire loads (schematic only) ----------------------------------------------------
XCw1   CKN   VSS   cparasitic c=3f  $ estimate: local clock to four flops, about 40 um of Metal1/Metal2
XCw2   CKL   VSS   cparasitic c=3f  $ estimate: local clock to four flops and the delay line
XCw3   BLB   VSS   cparasitic c=4f  $ estimate: blank to four branches, about 50 um
XCw4   W0    VSS   cparasitic c=1f  $ estimate: final stage to one boost and one inverter
XCw5   W1    VSS   cparasitic c=1f  $ estimate
XCw6   W2    VSS   cparasitic c=1f  $ estimate
XCw7   W3    VSS   cparasitic c=1f  $ estimate
XCw8   WB0   VSS   cparasitic c=1f  $ estimate: as W, drawn alike
XCw9   WB1   VSS   cparasitic c=1f  $ estimate
XCw10  WB2   VSS   cparasitic c=1f  $ estimate
XCw11  WB3   VSS   cparasitic c=1f  $ estimate
XCw12  WA    VSS   cparasitic c=1f  $ estimate: as W
XCw13  GD    VSS   cparasitic c=5f  $ estimate: gap cascode gate route, about 50 um
XCw14  G0    VSS   cparasitic c=3f  $ estimate: boosted gate route
XCw15  G1    VSS   cparasitic c=3f
XCw16  G2    VSS   cparasitic c=3f
XCw17  G3    VSS   cparasitic c=3f
XCw18  GL0   VSS   cparasitic c=3f
XCw19  GL1   VSS   cparasitic c=3f
XCw20  GL2   VSS   cparasitic c=3f
XCw21  GL3   VSS   cparasitic c=3f
.ends ibacs_r2_drv
