# at_mean_arrival for the register port
source /opt/signoff/sdc.tcl

set reference_period 6.0
set fb2_period 10.0
set pclk_period 10.0

# clocks
create_clock -name refclk -period $reference_period [get_ports refclk]
create_clock -name fb2 -period $fb2_period [get_ports fb2]
create_clock -name pclk -period $pclk_period [get_ports pclk]

# clk80 is defined on the buffer after the divider flop because the tree
# builder crashes on a generated clock at a divider's own output
create_generated_clock -name clk80 -source [get_ports refclk] -divide_by 2 \
    [get_pins clk80_gate.buffer/X]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# fb2 comes from a divider with an untrimmed duty cycle, so the half-cycle
# paths between its edges get 5% of the period
set_clock_uncertainty -setup 0.5 -rise_from [get_clocks fb2] -fall_to [get_clocks fb2]
set_clock_uncertainty -setup 0.5 -fall_from [get_clocks fb2] -rise_to [get_clocks fb2]

# crossings
# clk80, fb2 and pclk are asynchronous. Bits cross through two-flop
# synchronisers, words and the band count are read only while their source
# holds them, so each crossing keeps a bound on its data path and no hold check.
foreach from {clk80 fb2 pclk} {
    foreach to {clk80 fb2 pclk} {
        if {$from eq $to} continue
        set_max_delay 5.0 -ignore_clock_latency -from [get_clocks $from] -to [get_clocks $to]
        set_false_path -hold -from [get_clocks $from] -to [get_clocks $to]
    }
}

# drive, load and derates
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]
set_max_fanout 8 [current_design]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# asynchronous inputs
# rst_n clears every flop at once and is released through a synchroniser in
# each domain, and pe and standby enter only through two-flop synchronisers.
# Their input delays name clk80 only so that the bound on the wire is timed.
# pd_bias is the inverse of rst_n and has the same bound.
set asynchronous_inputs [get_ports {rst_n pe standby}]
set_input_delay 0.0 -clock clk80 $asynchronous_inputs
set_output_delay 0.0 -clock clk80 [get_ports pd_bias]
set_max_delay 3.0 -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# register port
# The host runs APB on pclk at 100 MHz with its registers on a tree balanced
# with ours. It drives within 40% of the period and samples prdata 40% of the
# period before its next edge.
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set host [at_mean_arrival pclk]
set_input_delay {*}$host -max [expr {0.4 * $pclk_period}] $apb_inputs
set_input_delay {*}$host -min 0.0 $apb_inputs
set_output_delay {*}$host -max [expr {0.4 * $pclk_period}] [get_ports {prdata[*]}]
set_output_delay {*}$host -min 0.0 [get_ports {prdata[*]}]

# analog controls
# Each control must settle within 4 ns of the reference edge that launched it,
# so div_rst, preset and hold are released before the next edge reaches the PFD.
set control_settle 4.0
set control_delay [expr {$reference_period - $control_settle}]
set controls [get_ports {band[*] icp_sel[*] pd pd_q hold preset div_rst out_en out_en_q pe_clr ready}]
set_output_delay -clock refclk -max $control_delay $controls
set_output_delay -clock refclk -min 0.0 $controls

# hold, out_en, out_en_q and ready also follow the loss-of-reference flag in
# fb2, which is asynchronous to the reference. The same 4 ns count from the
# flag's clock edge, and the bound takes the output delay above off as well.
set lor_controls [get_ports {hold out_en out_en_q ready}]
set_max_delay [expr {$control_settle + $control_delay}] -ignore_clock_latency \
    -from [get_clocks fb2] -to $lor_controls
set_false_path -hold -from [get_clocks fb2] -to $lor_controls
