# The routed heltra_logic's timing at one library corner alone (OpenSTA in
# OpenROAD), for flow/run_flow.sh: the final database and its extraction
# (6_final.odb, 6_final.spef, the flow's RCX on the platform's rules), one
# corner's Liberty, the SDC with the tree built (clock propagated, 5 % derate).
# The extraction is one RC corner at both library corners: the platform's
# rules (rcx_patterns.rules) hold a single model.
# Environment: HELTRA_ODB HELTRA_SPEF HELTRA_LIB HELTRA_SDC HELTRA_CORNER
# HELTRA_REPORT. The report ends with the lines that flow/flow_figures.py
# reads:
#   heltra_corner NAME
#   heltra_setup_slack_ns X    (worst max check: setup, recovery)
#   heltra_hold_slack_ns X     (worst min check: hold, removal)
#   heltra_check_setup_lines N   (check_setup -verbose: lines printed)
#   heltra_partially_unannotated_drivers N
#   heltra_unannotated_loaded_drivers N
foreach v {HELTRA_ODB HELTRA_SPEF HELTRA_LIB HELTRA_SDC HELTRA_CORNER HELTRA_REPORT} {
  if {![info exists ::env($v)]} {
    puts stderr "sta_corner: $v is not set"
    exit 1
  }
}
foreach v {HELTRA_ODB HELTRA_SPEF HELTRA_LIB HELTRA_SDC} {
  if {![file exists $::env($v)]} {
    puts stderr "sta_corner: $v names no file: $::env($v)"
    exit 1
  }
}
read_liberty $::env(HELTRA_LIB)
read_db $::env(HELTRA_ODB)
set ::clock_tree_built 1
read_sdc $::env(HELTRA_SDC)

# OpenROAD's write_spef escapes the brackets of the clock tree's instance
# names (clkbuf_4_7_0_i\[3\], named after the clock port i[3]), and its own
# SPEF reader then finds neither those instances nor their pins: on the first
# run, 131 warnings and 18 clock nets partly unannotated. A copy of the SPEF
# without those two escapes reads whole; the annotation is checked below.
set rpt $::env(HELTRA_REPORT)
set spef_copy "[file rootname $rpt].spef"
set fin [open $::env(HELTRA_SPEF) r]
set text [read $fin]
close $fin
set fout [open $spef_copy w]
puts -nonewline $fout [string map [list "\\\[" "\[" "\\\]" "\]"] $text]
close $fout
read_spef $spef_copy

set fh [open $rpt w]
puts $fh "# heltra_logic, routed (6_final.odb, 6_final.spef), corner $::env(HELTRA_CORNER)"
puts $fh "# Liberty: [file tail $::env(HELTRA_LIB)]"
close $fh

# the worst paths, for a reader
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} \
  -digits 3 -group_path_count 3 >> $rpt
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} \
  -digits 3 -group_path_count 3 >> $rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $rpt

# check_setup: endpoints that no constraint reaches, registers with no clock
# or more than one, combinational loops; every line it prints counts
sta::with_output_to_variable setup_out {
  check_setup -verbose -unconstrained_endpoints -no_clock -multiple_clock -loops -generated_clocks
}
set n_unc 0
foreach line [split $setup_out "\n"] {
  if {[string trim $line] ne ""} { incr n_unc }
}
set fh [open $rpt a]
puts $fh "check_setup:\n$setup_out"
close $fh

# every driver with loads carries its extracted parasitics (the clock tree's
# dummy loads, clkload*, drive nothing and have none)
sta::with_output_to_variable annot { report_parasitic_annotation -report_unannotated }
set n_partial -1
set n_loaded 0
set in_unannotated 0
foreach line [split $annot "\n"] {
  if {[regexp {Found (\d+) unannotated drivers} $line -> n]} { set in_unannotated 1; continue }
  if {[regexp {Found (\d+) partially unannotated drivers} $line -> n]} {
    set n_partial $n
    set in_unannotated 0
    continue
  }
  set pin_name [string trim $line]
  if {$in_unannotated && $pin_name ne ""} {
    set pin [get_pins $pin_name]
    set net [get_nets -quiet -of_objects $pin]
    # an output pin with no net (a dummy load's) comes back as NULL
    if {$net eq "" || $net eq "NULL"} { continue }
    set loads [get_pins -quiet -of_objects $net -filter "direction == input"]
    if {[llength $loads] > 0} { incr n_loaded }
  }
}
set fh [open $rpt a]
puts $fh $annot
close $fh

set setup [sta::worst_slack_cmd max]
set hold  [sta::worst_slack_cmd min]
set fh [open $rpt a]
puts $fh "heltra_corner $::env(HELTRA_CORNER)"
puts $fh [format "heltra_setup_slack_ns %s" [sta::format_time $setup 4]]
puts $fh [format "heltra_hold_slack_ns %s" [sta::format_time $hold 4]]
puts $fh "heltra_check_setup_lines $n_unc"
puts $fh "heltra_partially_unannotated_drivers $n_partial"
puts $fh "heltra_unannotated_loaded_drivers $n_loaded"
close $fh
