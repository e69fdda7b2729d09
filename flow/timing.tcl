# CORNERS
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)

# ROUTED DESIGN
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# PARASITICS
set spef $::env(TIMING_DIR)/lasmir_out.spef
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $spef
read_spef $spef

# REPORTS
# check_setup writes nothing when every endpoint is constrained and the clock reaches every register.
sta::redirect_file_begin $::env(TIMING_DIR)/check_setup.rpt
check_setup -verbose
sta::redirect_file_end
foreach corner {slow fast} {
  report_checks -path_delay max -corner $corner -digits 4 -group_path_count 1 \
    > $::env(TIMING_DIR)/setup_$corner.rpt
  report_checks -path_delay min -corner $corner -digits 4 -group_path_count 1 \
    > $::env(TIMING_DIR)/hold_$corner.rpt
}
