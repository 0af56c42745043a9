# Liberty delays in ns of the kit cells around the sequencer in steer_top, at the loads
# listed in flow/boundary.tcl, which wrote this table
set boundary(ss_n40C_1v60) {clkd 0.958 buffer_max 0.537 buffer_min 0.328 therm_launch_min 0.699}
set boundary(ss_100C_1v60) {clkd 0.819 buffer_max 0.433 buffer_min 0.331 therm_launch_min 0.705}
set boundary(ff_n40C_1v95) {clkd 0.355 buffer_max 0.187 buffer_min 0.140 therm_launch_min 0.248}
set boundary(ff_100C_1v95) {clkd 0.348 buffer_max 0.181 buffer_min 0.145 therm_launch_min 0.266}
