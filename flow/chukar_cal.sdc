# ------------------------------------------------------------------------------
# chukar_cal.sdc    timing constraints of the calibration logic
# ------------------------------------------------------------------------------

current_design chukar_cal

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

set period 20.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# The flow sets clock_tree_built before it reads this file again after CTS.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
} else {
    set_clock_transition 0.15 [get_clocks clk]
}

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set outputs [get_ports {trim[*] cal done}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {dec rst_n}]
set_load 0.020 $outputs

# dec comes from the comparator's SR latch, which decides on the rising edge
# of the same clk and settles within 4 ns. chukar_cal takes it on the falling
# edge, so the setup check has half a period and -min 0 lets it change at the
# rising edge itself.
set_input_delay -clock clk -max 4.0 [get_ports dec]
set_input_delay -clock clk -min 0.0 [get_ports dec]

# trim, cal and done drive the gates of the analog switches and the DAC.
set_output_delay -clock clk -max 2.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs

# rst_n is asynchronous and reaches only the two-flop reset synchroniser, so
# its release is left untimed.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]
