create_clock -name clk -period 2.5 [get_ports clk]
create_clock -name CLK -period 2.5
create_clock -name CLKD -period 2.5

set_timing_derate -late 1.05
set_timing_derate -early 0.95

# the kit cells' delays outside the sequencer, at the corner timed. The flow repairs the
# slow and the fast corner in one session, with one latency of CLKD, that of ss_n40C_1v60.
# There the hold of the outputs is moved by the difference to the latency at ff_n40C_1v95,
# so that the fast corner is held to its own requirement.
if {[info exists ::env(STEER_FLOW_DIR)]} {
    set flow_dir $::env(STEER_FLOW_DIR)
} else {
    set flow_dir flow
}
source $flow_dir/boundary_delays.tcl
if {[info exists ::env(STEER_CORNER)]} {
    array set late $boundary($::env(STEER_CORNER))
    array set early $boundary($::env(STEER_CORNER))
    set hold_shift 0.0
} else {
    array set late $boundary(ss_n40C_1v60)
    array set early $boundary(ff_n40C_1v95)
    set hold_shift [expr {$late(clkd) - $early(clkd)}]
}

# clock latencies from CLK, the modulator's clock. The sequencer's clk is CLK itself, and
# its tree is the flow's; CLKD comes through clkbuf_4 and clkbuf_8 to the drivers' clock
# pins and spine
set_clock_latency -source $late(clkd) [get_clocks CLKD]
set_input_transition 0.05 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# drivers' D and OFF latches at their pins, in steer_top's drive (driver bench): setup of a
# rising and of a falling edge, the larger of D and OFF at any of tt, ss_cold, ff_hot and
# ss_hot (256 ps at ss_cold rising, 13 ps at ff_hot falling), and hold, the largest of any
# edge at those corners (83 ps at ss_cold), each with about a step of the bench's bisection
# to spare. Rows driver_setup_rise, driver_setup_fall and driver_hold hold the bench to
# these figures.
set driver_setup_rise 0.270
set driver_setup_fall 0.025
set driver_hold 0.095

# outputs, each through its kit buffer: sel and off through buf_2 to a driver, calen, samp
# and precal through buf_1 and preset through buf_4 to the array and the bias. The controls
# meet the larger setup, so that every control lands on the edge the drivers latch on
set latched [get_ports {sel[*] off[*]}]
set controls [get_ports {calen[*] samp[*] preset precal}]
set_output_delay -clock CLKD -max -rise [expr {$late(latch_max) + $driver_setup_rise}] $latched
set_output_delay -clock CLKD -max -fall [expr {$late(latch_max) + $driver_setup_fall}] $latched
set_output_delay -clock CLKD -max [expr {$late(control_max) + max($driver_setup_rise, $driver_setup_fall)}] $controls
set_output_delay -clock CLKD -min [expr {$early(latch_min) - $driver_hold + $hold_shift}] $latched
set_output_delay -clock CLKD -min [expr {$early(control_min) - $driver_hold + $hold_shift}] $controls
set outputs [get_ports {sel[*] off[*] calen[*] samp[*] preset precal}]
# the buffer's pin and about 250 um of metal2 to it
set_load 0.050 $outputs

# THERM from the modulator's flop on CLK: at most 1.0 ns with its wiring, at least the
# clock to output of dfxtp_1 at the corner
set therm [get_ports {therm[*]}]
set_input_delay -clock CLK -max 1.0 $therm
set_input_delay -clock CLK -min $early(therm_launch_min) $therm
set_input_transition 0.1 $therm

# The select of the SEL muxes changes once, two edges after the reset releases, from THERM
# itself to the registers that hold it through the mapping of slot 16. Given a second
# cycle, a late select can let the next code into the drivers' first edge after it, where
# the output carries no signal yet.
set_multicycle_path -setup 2 -from [get_cells registered*] -to [get_ports {sel[*]}]
set_multicycle_path -hold 1 -from [get_cells registered*] -to [get_ports {sel[*]}]

# reset is released through the two-flop synchroniser and asserted asynchronously
set_input_delay -clock CLK 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]
set_input_transition 0.1 [get_ports rst_n]
