read_db $::env(STA_RESULTS)/6_final.odb
read_liberty $::env(STA_LIB)

# PARASITICS
# The kit's OpenRCX rules are nominal, so wire R and C are scaled towards the
# corner's end of the interconnect spread.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(STA_RCX_RULES)
set scale $::env(STA_RC_SCALE)
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
write_spef $::env(STA_SPEF)
read_spef $::env(STA_SPEF)
report_parasitic_annotation

# CONSTRAINTS
set ::clock_tree_built 1
set sta_recovery_removal_checks_enabled 1
read_sdc $::env(LUMEN_SDC)
set_propagated_clock [all_clocks]

# An unconstrained endpoint or a loop leaves the slack without meaning, so
# the run fails on any finding.
with_output_to_variable findings { check_setup -verbose }
if {[string trim $findings] ne ""} {
  puts $findings
  error "check_setup has findings"
}

# PATHS
report_checks -path_delay max -format full_clock_expanded -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap input_pins} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# ANTENNAS
set antennas [check_antennas -report_file $::env(STA_SPEF).antenna.log]

# FIGURES
puts "setup_ns = [format %.3f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_ns = [format %.3f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
puts "antenna_violations = $antennas"
