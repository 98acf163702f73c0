# ----------------------------------------------------------------------
# flow_timing.tcl  routed luazi_ctrl timed at one corner
# ----------------------------------------------------------------------

# One Liberty corner per OpenROAD run, because several corners in one run mix
# the clock tree's latencies. The derate is set here again, so that the
# figure holds it whatever the SDC says.

set results $::env(FLOW_RESULTS)
set reports $::env(FLOW_REPORTS)
set corner  $::env(FLOW_CORNER)

# ---------------------------------------------------------------- design
foreach library $::env(FLOW_LIBERTY) {
    read_liberty $library
}
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

set_timing_derate -early 0.95
set_timing_derate -late  1.05
sta::set_recovery_removal_checks_enabled 1

# ---------------------------------------------------------------- reports
foreach {check delay} {setup max hold min} {
    sta::redirect_file_begin $reports/timing_${corner}_${check}.rpt
    puts "corner $corner"
    report_units
    report_checks -path_delay $delay -format full_clock_expanded -fields {slew cap} -digits 2
    sta::redirect_file_end
}

sta::redirect_file_begin $reports/timing_${corner}_constraints.rpt
puts "corner $corner"
check_setup -verbose
puts "end of check_setup"
sta::redirect_file_end

sta::redirect_file_begin $reports/timing_${corner}_checks.rpt
report_check_types -max_delay -min_delay -recovery -removal -max_slew -max_capacitance \
    -max_fanout -min_pulse_width -violators
sta::redirect_file_end
