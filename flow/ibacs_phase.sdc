#-------------------------------------------------------------------------------------------
# ibacs_phase.sdc           Phase logic timing at 1 GHz
#-------------------------------------------------------------------------------------------
current_design ibacs_phase

#---- clock --------------------------------------------------------------------------------
create_clock -name ck -period 1.000 [get_ports ck]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

#---- drive and load -----------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {ck rst_n}]
set_load         0.010                         [get_ports {en[*]}]  ;# retiming flop's input and wire

#---- enables ------------------------------------------------------------------------------
# EN leaves one period early and is retimed on the next CK rise by the driver's transistor
# flop, so CK to EN at this block's pins is bounded by the period less that flop's setup,
# taken as 100 ps. The capture edge is the CK pin's own, so the tree's delay counts against EN.
set_output_delay -clock ck -max  0.100 [get_ports {en[*]}]
# The same flop's master gate closes two local clock inverters after CK rises, so EN must
# not change within 100 ps of that rise (taken as 100 ps).
set_output_delay -clock ck -min -0.100 [get_ports {en[*]}]

#---- reset --------------------------------------------------------------------------------
# rst_n is asynchronous: it clears the two-flop synchroniser at once and its release is
# resolved there. Its recovery to CK is replaced by a bound of one period, and its removal
# is not checked.
set_max_delay 1.000 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

#---- derate -------------------------------------------------------------------------------
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late  -cell_delay -net_delay 1.05
