*-------------------------------------------------------------------------------------------
* ibacs_r2_trim.sp          One branch's 5-bit gain-trim current DAC
*-------------------------------------------------------------------------------------------
.subckt ibacs_r2_trim VDD VSS TAIL NB2 EN T0 T1 T2 T3 T4

* Every unit's gate sits on NB2 and its window switch opens its source: a pass gate charging
* the gates from NB2 barely conducts at ss_cold (about 140 kohm for 1 um a side at 1.08 V,
* -40 C). A set bit's units conduct into TAIL and a clear bit's dummies into VDD, so each
* window switches the same 31 units whatever the code and NB2 sees one disturbance for every
* code and branch. Outside the window the pull-ups hold the sources at VDD, so a unit stops at
* once rather than fading out in weak inversion into the next branch's window.

*---- enable buffer ------------------------------------------------------------------------
XMe1n  PEB   EN   VSS  VSS  sg13_lv_nmos  w=1u     l=0.13u  ng=1   ad=0.34p  as=0.34p    pd=2.68u    ps=2.68u  $ TR from the driver: on from the window's opening until PH falls
XMe1p  PEB   EN   VDD  VDD  sg13_lv_pmos  w=2u     l=0.13u  ng=1   ad=0.68p  as=0.68p    pd=4.68u    ps=4.68u
XMe2n  PE    PEB  VSS  VSS  sg13_lv_nmos  w=4u     l=0.13u  ng=1   ad=1.36p  as=1.36p    pd=8.68u    ps=8.68u  $ PE: 31 window switches and 31 pull-ups, unit and dummy sides
XMe2p  PE    PEB  VDD  VDD  sg13_lv_pmos  w=8u     l=0.13u  ng=1   ad=2.72p  as=2.72p    pd=16.68u   ps=16.68u

*---- bit 0 --------------------------------------------------------------------------------
XMi0n  TB0   T0   VSS  VSS  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1   ad=0.102p as=0.102p   pd=1.28u    ps=1.28u  $ bit inverter
XMi0p  TB0   T0   VDD  VDD  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1   ad=0.204p as=0.204p   pd=1.88u    ps=1.88u
XMu0   TAIL  NB2  SU0  VSS  sg13_lv_nmos  w=0.15u  l=0.26u  ng=1   ad=0.051p as=0.051p   pd=0.98u    ps=0.98u  $ unit, 3.3 uA at tt, gate on NB2; bit k is 2^k unit fingers
XMw0   SU0   PE   MU0  VSS  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1   ad=0.102p as=0.102p   pd=1.28u    ps=1.28u  $ window switch, 0.3 um a unit: source within 15 mV of VSS
XMs0   MU0   T0   VSS  VSS  sg13_lv_nmos  w=0.6u   l=0.13u  ng=1   ad=0.204p as=0.204p   pd=1.88u    ps=1.88u  $ bit select, static, 0.6 um a unit
XMp0   SU0   PE   VDD  VDD  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1   ad=0.051p as=0.051p   pd=0.98u    ps=0.98u  $ source held at VDD outside the window
XMv0   VDD   NB2  SV0  VSS  sg13_lv_nmos  w=0.15u  l=0.26u  ng=1   ad=0.051p as=0.051p   pd=0.98u    ps=0.98u  $ dummy unit: into VDD while the bit is clear
XMx0   SV0   PE   MV0  VSS  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1   ad=0.102p as=0.102p   pd=1.28u    ps=1.28u  $ its window switch
XMy0   MV0   TB0  VSS  VSS  sg13_lv_nmos  w=0.6u   l=0.13u  ng=1   ad=0.204p as=0.204p   pd=1.88u    ps=1.88u  $ its select, on while the bit is clear
XMq0   SV0   PE   VDD  VDD  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1   ad=0.051p as=0.051p   pd=0.98u    ps=0.98u  $ its pull-up

*---- bit 1 --------------------------------------------------------------------------------
XMi1n  TB1   T1   VSS  VSS  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1   ad=0.102p as=0.102p   pd=1.28u    ps=1.28u
XMi1p  TB1   T1   VDD  VDD  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1   ad=0.204p as=0.204p   pd=1.88u    ps=1.88u
XMu1   TAIL  NB2  SU1  VSS  sg13_lv_nmos  w=0.3u   l=0.26u  ng=2   ad=0.057p as=0.102p   pd=1.06u    ps=1.96u
XMw1   SU1   PE   MU1  VSS  sg13_lv_nmos  w=0.6u   l=0.13u  ng=2   ad=0.114p as=0.204p   pd=1.36u    ps=2.56u
XMs1   MU1   T1   VSS  VSS  sg13_lv_nmos  w=1.2u   l=0.13u  ng=2   ad=0.228p as=0.408p   pd=1.96u    ps=3.76u
XMp1   SU1   PE   VDD  VDD  sg13_lv_pmos  w=0.3u   l=0.13u  ng=2   ad=0.057p as=0.102p   pd=1.06u    ps=1.96u
XMv1   VDD   NB2  SV1  VSS  sg13_lv_nmos  w=0.3u   l=0.26u  ng=2   ad=0.057p as=0.102p   pd=1.06u    ps=1.96u
XMx1   SV1   PE   MV1  VSS  sg13_lv_nmos  w=0.6u   l=0.13u  ng=2   ad=0.114p as=0.204p   pd=1.36u    ps=2.56u
XMy1   MV1   TB1  VSS  VSS  sg13_lv_nmos  w=1.2u   l=0.13u  ng=2   ad=0.228p as=0.408p   pd=1.96u    ps=3.76u
XMq1   SV1   PE   VDD  VDD  sg13_lv_pmos  w=0.3u   l=0.13u  ng=2   ad=0.057p as=0.102p   pd=1.06u    ps=1.96u

*---- bit 2 --------------------------------------------------------------------------------
XMi2n  TB2   T2   VSS  VSS  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1   ad=0.102p as=0.102p   pd=1.28u    ps=1.28u
XMi2p  TB2   T2   VDD  VDD  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1   ad=0.204p as=0.204p   pd=1.88u    ps=1.88u
XMu2   TAIL  NB2  SU2  VSS  sg13_lv_nmos  w=0.6u   l=0.26u  ng=4   ad=0.114p as=0.159p   pd=2.12u    ps=3.02u
XMw2   SU2   PE   MU2  VSS  sg13_lv_nmos  w=1.2u   l=0.13u  ng=4   ad=0.228p as=0.318p   pd=2.72u    ps=3.92u
XMs2   MU2   T2   VSS  VSS  sg13_lv_nmos  w=2.4u   l=0.13u  ng=4   ad=0.456p as=0.636p   pd=3.92u    ps=5.72u
XMp2   SU2   PE   VDD  VDD  sg13_lv_pmos  w=0.6u   l=0.13u  ng=4   ad=0.114p as=0.159p   pd=2.12u    ps=3.02u
XMv2   VDD   NB2  SV2  VSS  sg13_lv_nmos  w=0.6u   l=0.26u  ng=4   ad=0.114p as=0.159p   pd=2.12u    ps=3.02u
XMx2   SV2   PE   MV2  VSS  sg13_lv_nmos  w=1.2u   l=0.13u  ng=4   ad=0.228p as=0.318p   pd=2.72u    ps=3.92u
XMy2   MV2   TB2  VSS  VSS  sg13_lv_nmos  w=2.4u   l=0.13u  ng=4   ad=0.456p as=0.636p   pd=3.92u    ps=5.72u
XMq2   SV2   PE   VDD  VDD  sg13_lv_pmos  w=0.6u   l=0.13u  ng=4   ad=0.114p as=0.159p   pd=2.12u    ps=3.02u

*---- bit 3 --------------------------------------------------------------------------------
XMi3n  TB3   T3   VSS  VSS  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1   ad=0.102p as=0.102p   pd=1.28u    ps=1.28u
XMi3p  TB3   T3   VDD  VDD  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1   ad=0.204p as=0.204p   pd=1.88u    ps=1.88u
XMu3   TAIL  NB2  SU3  VSS  sg13_lv_nmos  w=1.2u   l=0.26u  ng=8   ad=0.228p as=0.273p   pd=4.24u    ps=5.14u
XMw3   SU3   PE   MU3  VSS  sg13_lv_nmos  w=2.4u   l=0.13u  ng=8   ad=0.456p as=0.546p   pd=5.44u    ps=6.64u
XMs3   MU3   T3   VSS  VSS  sg13_lv_nmos  w=4.8u   l=0.13u  ng=8   ad=0.912p as=1.092p   pd=7.84u    ps=9.64u
XMp3   SU3   PE   VDD  VDD  sg13_lv_pmos  w=1.2u   l=0.13u  ng=8   ad=0.228p as=0.273p   pd=4.24u    ps=5.14u
XMv3   VDD   NB2  SV3  VSS  sg13_lv_nmos  w=1.2u   l=0.26u  ng=8   ad=0.228p as=0.273p   pd=4.24u    ps=5.14u
XMx3   SV3   PE   MV3  VSS  sg13_lv_nmos  w=2.4u   l=0.13u  ng=8   ad=0.456p as=0.546p   pd=5.44u    ps=6.64u
XMy3   MV3   TB3  VSS  VSS  sg13_lv_nmos  w=4.8u   l=0.13u  ng=8   ad=0.912p as=1.092p   pd=7.84u    ps=9.64u
XMq3   SV3   PE   VDD  VDD  sg13_lv_pmos  w=1.2u   l=0.13u  ng=8   ad=0.228p as=0.273p   pd=4.24u    ps=5.14u

*---- bit 4 --------------------------------------------------------------------------------
XMi4n  TB4   T4   VSS  VSS  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1   ad=0.102p as=0.102p   pd=1.28u    ps=1.28u
XMi4p  TB4   T4   VDD  VDD  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1   ad=0.204p as=0.204p   pd=1.88u    ps=1.88u
XMu4   TAIL  NB2  SU4  VSS  sg13_lv_nmos  w=2.4u   l=0.26u  ng=16  ad=0.456p as=0.501p   pd=8.48u    ps=9.38u
XMw4   SU4   PE   MU4  VSS  sg13_lv_nmos  w=4.8u   l=0.13u  ng=16  ad=0.912p as=1.002p   pd=10.88u   ps=12.08u
XMs4   MU4   T4   VSS  VSS  sg13_lv_nmos  w=9.6u   l=0.13u  ng=16  ad=1.824p as=2.004p   pd=15.68u   ps=17.48u
XMp4   SU4   PE   VDD  VDD  sg13_lv_pmos  w=2.4u   l=0.13u  ng=16  ad=0.456p as=0.501p   pd=8.48u    ps=9.38u
XMv4   VDD   NB2  SV4  VSS  sg13_lv_nmos  w=2.4u   l=0.26u  ng=16  ad=0.456p as=0.501p   pd=8.48u    ps=9.38u
XMx4   SV4   PE   MV4  VSS  sg13_lv_nmos  w=4.8u   l=0.13u  ng=16  ad=0.912p as=1.002p   pd=10.88u   ps=12.08u
XMy4   MV4   TB4  VSS  VSS  sg13_lv_nmos  w=9.6u   l=0.13u  ng=16  ad=1.824p as=2.004p   pd=15.68u   ps=17.48u
XMq4   SV4   PE   VDD  VDD  sg13_lv_pmos  w=2.4u   l=0.13u  ng=16  ad=0.456p as=0.501p   pd=8.48u    ps=9.38u
.ends ibacs_r2_trim
