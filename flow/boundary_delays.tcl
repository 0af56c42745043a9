# Liberty delays in ns of the kit cells around the sequencer in steer_top, at the loads
# listed in flow/boundary.tcl, which wrote this table
set boundary(ss_n40C_1v60) {clkd 1.006 latch_max 0.329 latch_min 0.326 control_max 0.867 control_min 0.316 therm_launch_min 0.699}
set boundary(ss_100C_1v60) {clkd 0.853 latch_max 0.320 latch_min 0.293 control_max 0.648 control_min 0.316 therm_launch_min 0.705}
set boundary(ff_n40C_1v95) {clkd 0.371 latch_max 0.130 latch_min 0.125 control_max 0.278 control_min 0.134 therm_launch_min 0.248}
set boundary(ff_100C_1v95) {clkd 0.363 latch_max 0.130 latch_min 0.125 control_max 0.261 control_min 0.138 therm_launch_min 0.266}
