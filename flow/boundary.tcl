# prints the table flow/boundary_delays.tcl: sta -no_init -no_splash -exit flow/boundary.tcl > flow/boundary_delays.tcl

set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set here [file dirname [info script]]

# loads in steer_top, in pF
# clkd: 17 driver clock pins of 7.8 fF each (charge into the pin at tt in ngspice) and the 100 fF spine
# d: a driver's D pin, 17.4 fF while its master is open, and a short wire, because each buffer
# is placed at its driver and the long wire lies ahead of it
# ce, sa: the calibration and sampling switches of a cell and a short wire
# pr: the 32 um gate of the pre-set switch, its inverter and wire
# pq: the PRECAL switch and a short wire
# therm: about 100 um of wire from the modulator and the sequencer's pin
set loads {clkd 0.233 d 0.022 ce 0.020 sa 0.036 pr 0.080 pq 0.040 therm 0.020}

proc rise_arrival {pin} {
    return [get_property [get_pins $pin] arrival_max_rise]
}

proc worst_arrival {pin min_max} {
    set rise [get_property [get_pins $pin] arrival_${min_max}_rise]
    set fall [get_property [get_pins $pin] arrival_${min_max}_fall]
    if {$min_max == "max"} {
        return [expr {max($rise, $fall)}]
    }
    return [expr {min($rise, $fall)}]
}

puts "# Liberty delays in ns of the kit cells around the sequencer in steer_top, at the loads"
puts "# listed in flow/boundary.tcl, which wrote this table"
foreach corner {ss_n40C_1v60 ss_100C_1v60 ff_n40C_1v95 ff_100C_1v95} {
    read_liberty $lib_dir/sky130_fd_sc_hd__$corner.lib
    read_verilog $here/boundary.v
    link_design steer_boundary

    create_clock -name virtual -period 10
    set_input_delay 0 -clock virtual [all_inputs]
    set_input_transition 0.1 [all_inputs]
    foreach {port load} $loads {
        set_load $load [get_ports $port]
    }
    # pin properties crash the timer before it has run
    report_wns > /dev/null

    set clkd [rise_arrival xck1/X]
    # latched: SEL (and OFF, the same cell and load) into a driver; controls: CALEN, SAMP,
    # PRESET and PRECAL into the array and the bias
    set latch_max [worst_arrival xbs/X max]
    set latch_min [worst_arrival xbs/X min]
    set control_max 0.0
    set control_min 1e9
    foreach buffer {xbc xba xbp xbq} {
        set control_max [expr {max($control_max, [worst_arrival $buffer/X max])}]
        set control_min [expr {min($control_min, [worst_arrival $buffer/X min])}]
    }
    set launch_min [worst_arrival xmod/Q min]
    puts [format "set boundary(%s) {clkd %.3f latch_max %.3f latch_min %.3f control_max %.3f control_min %.3f therm_launch_min %.3f}" \
        $corner $clkd $latch_max $latch_min $control_max $control_min $launch_min]
}
