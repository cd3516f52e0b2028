* Two-level netlist for the stress-scan flattener: a cascode stage used
* twice inside a top cell, one kit standard cell, a global net, ground
* written as gnd, continuation lines and inline comments.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.global vbn
.subckt LeafAmp in out VDD vss bias
* common-source device with a cascode and a diode load
XM1 mid in vss vss sg13_lv_nmos w=1u l=0.13u
XM2 out bias mid vss sg13_lv_nmos w=1u
* a comment between a line and its continuation
+ l=0.13u
XM3 out out VDD VDD sg13_lv_pmos w = 2u l = 0.13u ; diode load
XM4 out vbn gnd gnd sg13_lv_nmos w=0.2u l=1u $ bleed from the global bias
r1 out gnd 20k
.ends LeafAmp
.subckt toptoy a y vdd vss
xa1 a n1 vdd vss vb leafamp
xa2 n1 n2 vdd vss vb LEAFAMP
xinv y n2 vdd vss sg13g2_inv_1
XMb vb vb vdd vdd sg13_lv_pmos w=0.5u l=1u
rb vb vss 50k
.ends
