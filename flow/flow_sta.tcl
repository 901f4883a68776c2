foreach name {ODB LIB SDC RULES RC_SCALE OUT} {
  if {![info exists ::env(KUNOFF_$name)]} {
    error "KUNOFF_$name is not set"
  }
}
set out $::env(KUNOFF_OUT)

read_db $::env(KUNOFF_ODB)
read_liberty $::env(KUNOFF_LIB)
read_sdc $::env(KUNOFF_SDC)
set_propagated_clock [all_clocks]

# PARASITICS
# The slow corner takes the kit's rules scaled up, the fast corner scaled down.
set scale $::env(KUNOFF_RC_SCALE)
extract_parasitics -ext_model_file $::env(KUNOFF_RULES)
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
write_spef $out.spef
read_spef $out.spef

if {[info exists ::env(KUNOFF_VCD)]} {
  # POWER
  read_vcd -scope $::env(KUNOFF_SCOPE) $::env(KUNOFF_VCD)
  report_activity_annotation > $out.activity
  report_power -digits 6 > $out.rpt
} else {
  # SLACK
  check_setup -verbose > $out.setup
  report_checks -path_delay max -group_path_count 5 -digits 3 > $out.paths
  report_checks -path_delay min -group_path_count 5 -digits 3 >> $out.paths
  report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 3 > $out.electrical
  report_worst_slack -max -digits 4 > $out.rpt
  report_worst_slack -min -digits 4 >> $out.rpt
}
