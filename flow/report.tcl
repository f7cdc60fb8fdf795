proc fail {message} {
  puts stderr "flow report ($::env(FLOW_REPORT)): $message"
  exit 1
}

foreach name {FLOW_REPORT FLOW_RESULTS FLOW_FIGURES FLOW_OUT} {
  if {![info exists ::env($name)]} { fail "$name is not set" }
}
proc physical_only {inst} {
  expr {[[$inst getMaster] getType] in {CORE_SPACER CORE_WELLTAP ENDCAP ENDCAP_PRE ENDCAP_POST}}
}

set results $::env(FLOW_RESULTS)
set out $::env(FLOW_OUT)
set figures {}

set odb $results/6_final.odb
if {![file exists $odb]} { fail "$odb is missing" }
read_db $odb
set block [ord::get_db_block]
if {$block eq "NULL"} { fail "$odb holds no design" }

if {$::env(FLOW_REPORT) eq "layout"} {

  # ANTENNAS
  set antenna_report $out/antennas.rpt
  file delete $antenna_report
  set antennas [check_antennas -report_file $antenna_report]
  if {![string is integer -strict $antennas]} { fail "check_antennas returned '$antennas'" }
  lappend figures antennas $antennas

  # CELLS AND AREAS
  set cells 0
  foreach inst [$block getInsts] {
    if {![physical_only $inst]} { incr cells }
  }
  if {$cells == 0} { fail "no standard cell is placed" }
  set micron [$block getDbUnitsPerMicron]
  set core [$block getCoreArea]
  set die [$block getDieArea]
  lappend figures cell_count $cells
  lappend figures core_area_um2 [expr {double([$core dx]) * [$core dy] / $micron / $micron}]
  lappend figures die_area_um2 [expr {double([$die dx]) * [$die dy] / $micron / $micron}]

} else {

  # NAMES
  # OpenSTA's SPEF reader misses instances whose names hold brackets, such as the tree's
  # buffers named after in[0], so they are renamed in this session before extraction.
  foreach inst [$block getInsts] {
    set name [$inst getName]
    if {[regexp {[][\\]} $name]} { $inst rename [regsub -all {[][\\]} $name _] }
  }

  # LIBERTY AND CONSTRAINTS
  set lib_name FLOW_LIB_[string toupper $::env(FLOW_REPORT)]
  if {![info exists ::env($lib_name)] || ![llength $::env($lib_name)]} { fail "no Liberty file in $lib_name" }
  foreach lib $::env($lib_name) { read_liberty $lib }
  foreach inst [$block getInsts] {
    if {![physical_only $inst] && [get_property [get_cells [$inst getName]] liberty_cell] eq "NULL"} {
      fail "[$inst getName] ([[$inst getMaster] getName]) has no Liberty cell"
    }
  }
  read_sdc $::env(FLOW_SDC)
  set_propagated_clock [all_clocks]
  set sta_recovery_removal_checks_enabled 1

  # PARASITICS
  define_process_corner -ext_model_index 0 X
  extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
  set spef $out/$::env(FLOW_REPORT).spef
  write_spef $spef
  read_spef $spef

  # Only drivers that reach no load (unused outputs) may lack parasitics.
  sta::with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
  if {![regexp {Found (\d+) unannotated drivers\.\n(.*)Found (\d+) partially unannotated drivers} \
          $annotation -> missing listed partial]} {
    fail "report_parasitic_annotation gave no count"
  }
  if {$partial != 0} { fail "$partial drivers are partially annotated" }
  if {[llength $listed] != $missing} { fail "report_parasitic_annotation counts $missing drivers and lists [llength $listed]" }
  foreach pin [string trim $listed] {
    foreach net [get_nets -quiet -of_objects [get_pins $pin]] {
      if {$net eq "NULL"} continue
      set loads [concat [get_pins -quiet -of_objects $net -filter "direction == input"] [get_ports -quiet -of_objects $net]]
      if {[llength $loads]} { fail "$pin drives [llength $loads] loads without parasitics" }
    }
  }

  sta::with_output_to_variable unchecked { check_setup -verbose -unconstrained_endpoints -no_clock -multiple_clock -loops -generated_clocks }
  if {[string trim $unchecked] ne ""} { fail "check_setup:\n$unchecked" }

  # SLACK
  set setup [expr {[sta::worst_slack_cmd max] * 1e9}]
  set hold [expr {[sta::worst_slack_cmd min] * 1e9}]
  foreach {kind slack} [list setup $setup hold $hold] {
    if {abs($slack) > 1e3} { fail "no constrained $kind path" }
  }
  sta::with_output_to_variable paths {
    report_checks -path_delay max -group_path_count 5 -format full_clock_expanded
    report_checks -path_delay min -group_path_count 5 -format full_clock_expanded
  }
  set channel [open $out/$::env(FLOW_REPORT).rpt w]
  puts $channel $paths
  close $channel
  lappend figures setup_slack_ns $setup hold_slack_ns $hold worst_slack_ns [expr {min($setup, $hold)}]
}

set channel [open $::env(FLOW_FIGURES) w]
foreach {name value} $figures { puts $channel "$name $value" }
close $channel
