set corner $::env(MICSKEW_CORNER)
set report [open $::env(MICSKEW_REPORT) w]

proc capture {title command} {
  upvar report report
  sta::redirect_string_begin
  uplevel #0 $command
  puts $report "== $title"
  puts $report [sta::redirect_string_end]
}

# DESIGN AND PARASITICS
foreach lib $::env(MICSKEW_LIBS) {
  read_liberty $lib
}
read_db $::env(MICSKEW_ODB)
set routed [expr {$::env(MICSKEW_SPEF) ne ""}]
if {$routed} {
  read_spef $::env(MICSKEW_SPEF)
}

# CONSTRAINTS
# Each session loads one corner, so that clock latencies never mix corners.
set ::clock_tree_built 1
set_propagated_clock [all_clocks]
source $::env(MICSKEW_SDC)

# Before routing the wires are estimated from placement with the platform's layer RC.
if {!$routed} {
  source $::env(MICSKEW_RC)
  estimate_parasitics -placement
}

# TIMING
capture setup {report_worst_slack -max -digits 2}
capture hold {report_worst_slack -min -digits 2}
capture "setup paths" {report_checks -path_delay max -group_path_count 3 -format full_clock_expanded}
capture "hold paths" {report_checks -path_delay min -group_path_count 3 -format full_clock_expanded}
capture "electrical violators" {report_check_types -max_slew -max_capacitance -max_fanout -violators}
capture "setup check" {check_setup -verbose}

# POWER
# The typical session reports power with the reference at 4 GHz, so lclk runs at 250 MHz there.
if {$corner eq "typical"} {
  create_clock -name lclk -period 4000 [get_ports lclk]
  set_propagated_clock [all_clocks]
  # Every net but the clock toggles 0.1 times a cycle. Propagating input activity instead runs
  # away through the XOR chains of the arithmetic and gave ten times this figure.
  set_power_activity -global -activity 0.1 -duty 0.5
  capture power {report_power -digits 6}
}

close $report
