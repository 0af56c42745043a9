# one corner of the routed sequencer; STEER_CORNER names the Liberty
set corner $::env(STEER_CORNER)
set results $::env(STEER_RESULTS)
set reports $::env(STEER_REPORTS)

read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$corner.lib
read_db $results/6_final.odb
read_spef $results/6_final.spef

set ::clock_tree_built 1
read_sdc $::env(STEER_SDC)
check_setup -verbose > $reports/check_setup.rpt

proc worst {args} {
    set paths [find_timing_paths {*}$args -group_path_count 1 -sort_by_slack]
    if {[llength $paths] == 0} {
        return "none"
    }
    return [format %.4f [get_property [lindex $paths 0] slack]]
}

# setup and recovery, hold and removal
puts "steer $corner setup [worst -path_delay max]"
puts "steer $corner hold [worst -path_delay min]"
puts "steer $corner therm_setup [worst -path_delay max -from [get_ports {therm[*]}]]"
puts "steer $corner therm_hold [worst -path_delay min -from [get_ports {therm[*]}]]"

report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3 > $reports/setup.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3 > $reports/hold.rpt
report_checks -path_delay max -from [get_ports {therm[*]}] -digits 3 > $reports/therm_setup.rpt
report_checks -path_delay min -from [get_ports {therm[*]}] -digits 3 > $reports/therm_hold.rpt
