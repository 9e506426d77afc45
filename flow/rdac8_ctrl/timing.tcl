# One corner of the routed code register: its Liberty alone, its own extraction, the derated SDC

read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RCX_RULES)
write_spef $::env(TIMING_SPEF)
read_spef $::env(TIMING_SPEF)

# worst path of each group, setup and recovery, then hold and removal
set sta_recovery_removal_checks_enabled 1
check_setup -verbose
report_checks -path_delay max -format end -group_path_count 1 -digits 4
report_checks -path_delay min -format end -group_path_count 1 -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
