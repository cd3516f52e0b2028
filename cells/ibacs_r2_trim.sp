*-------------------------------------------------------------------------------------------
* ibacs_r2_trim.sp          One branch's 5-bit gain-trim current DAC
*-------------------------------------------------------------------------------------------
.subckt ibacs_r2_trim VDD VSS TAIL NB2 PH T0 T1 T2 T3 T4

*---- window gate --------------------------------------------------------------------------
XMpi   PB    PH   VSS  VSS  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u  $ PB = !PH
XMpj   PB    PH   VDD  VDD  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u
XMgn   NBG   PH   NB2  VSS  sg13_lv_nmos  w=1u     l=0.13u  ng=1  ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  $ NB2 in the window
XMgp   NBG   PB   NB2  VDD  sg13_lv_pmos  w=1u     l=0.13u  ng=1  ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u
XMgd   NBG   PB   VSS  VSS  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1  ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  $ units off outside it

*---- bit 0 --------------------------------------------------------------------------------
XMu0   TAIL  UG0  VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.26u  ng=1  ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u  $ unit 7.2 uA, NB2 density
XMi0n  TB0   T0   VSS  VSS  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u  $ bit inverter
XMi0p  TB0   T0   VDD  VDD  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u
XMs0n  UG0   T0   NBG  VSS  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1  ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  $ gate follows NBG
XMs0p  UG0   TB0  NBG  VDD  sg13_lv_pmos  w=0.5u   l=0.13u  ng=1  ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u
XMs0d  UG0   TB0  VSS  VSS  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u  $ held off when clear

*---- bit 1 --------------------------------------------------------------------------------
XMu1   TAIL  UG1  VSS  VSS  sg13_lv_nmos  w=0.3u   l=0.26u  ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u  $ 2 x 7.2 uA unit
XMi1n  TB1   T1   VSS  VSS  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
XMi1p  TB1   T1   VDD  VDD  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u
XMs1n  UG1   T1   NBG  VSS  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1  ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u
XMs1p  UG1   TB1  NBG  VDD  sg13_lv_pmos  w=0.5u   l=0.13u  ng=1  ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u
XMs1d  UG1   TB1  VSS  VSS  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u

*---- bit 2 --------------------------------------------------------------------------------
XMu2   TAIL  UG2  VSS  VSS  sg13_lv_nmos  w=0.6u   l=0.26u  ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u  $ 4 x 7.2 uA unit
XMi2n  TB2   T2   VSS  VSS  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
XMi2p  TB2   T2   VDD  VDD  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u
XMs2n  UG2   T2   NBG  VSS  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1  ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u
XMs2p  UG2   TB2  NBG  VDD  sg13_lv_pmos  w=0.5u   l=0.13u  ng=1  ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u
XMs2d  UG2   TB2  VSS  VSS  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u

*---- bit 3 --------------------------------------------------------------------------------
XMu3   TAIL  UG3  VSS  VSS  sg13_lv_nmos  w=1.2u   l=0.26u  ng=1  ad=0.408p  as=0.408p  pd=3.08u  ps=3.08u  $ 8 x 7.2 uA unit
XMi3n  TB3   T3   VSS  VSS  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
XMi3p  TB3   T3   VDD  VDD  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u
XMs3n  UG3   T3   NBG  VSS  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1  ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u
XMs3p  UG3   TB3  NBG  VDD  sg13_lv_pmos  w=0.5u   l=0.13u  ng=1  ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u
XMs3d  UG3   TB3  VSS  VSS  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u

*---- bit 4 --------------------------------------------------------------------------------
XMu4   TAIL  UG4  VSS  VSS  sg13_lv_nmos  w=2.4u   l=0.26u  ng=1  ad=0.816p  as=0.816p  pd=5.48u  ps=5.48u  $ 16 x 7.2 uA unit
XMi4n  TB4   T4   VSS  VSS  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
XMi4p  TB4   T4   VDD  VDD  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u
XMs4n  UG4   T4   NBG  VSS  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1  ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u
XMs4p  UG4   TB4  NBG  VDD  sg13_lv_pmos  w=0.5u   l=0.13u  ng=1  ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u
XMs4d  UG4   TB4  VSS  VSS  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u

.ends ibacs_r2_trim
