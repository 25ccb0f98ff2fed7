# one Liberty corner a session, as the corners are signed off
source [file join [file dirname [info script]] load.tcl]

# 5 % derate, early and late, on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

report_checks -path_delay max -group_path_count 1 -digits 4 > $::env(REPORT_SETUP)
report_checks -path_delay min -group_path_count 1 -digits 4 > $::env(REPORT_HOLD)
