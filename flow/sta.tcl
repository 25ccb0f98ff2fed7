# one Liberty corner a session, as the corners are signed off
read_lef $::env(TECH_LEF)
read_lef $::env(SC_LEF)
read_liberty $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# 5 % derate, early and late, on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

report_checks -path_delay max -group_path_count 1 -digits 4 > $::env(REPORT_SETUP)
report_checks -path_delay min -group_path_count 1 -digits 4 > $::env(REPORT_HOLD)
