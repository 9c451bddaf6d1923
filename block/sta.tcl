set out $::env(BLOCK_OUT)
set design chains

# CORNERS
# Each Liberty file is named zurin_CORNER.lib.
set corners {}
foreach liberty $::env(BLOCK_LIBERTY) {
  if {![regexp {zurin_(\w+)\.lib$} [file tail $liberty] -> corner]} {
    error "$liberty is not named zurin_CORNER.lib"
  }
  lappend corners $corner
}
define_corners {*}$corners
foreach liberty $::env(BLOCK_LIBERTY) corner $corners {
  read_liberty -corner $corner $liberty
}

# DESIGN
read_verilog $out/$design.v
link_design $design
read_sdc $::env(BLOCK_SDC)
read_spef $out/$design.spef

sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts $annotation

# The supply ports are the only drivers that may lack parasitics.
set missing {}
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if {$name ne "" && ![string match "Found *" $name] && $name ni {VDD VSS}} {
    lappend missing $name
  }
}
if {[llength $missing] != 0} {
  error "no or partial parasitics on [join $missing {, }]"
}

# REPORT
# A path found by find_timing_paths is freed by the next search, so each
# corner's row is written before the next corner is searched.
set report [open $out/timing.txt w]
puts $report "# Written by block/sta.tcl from $design.v, $design.spef and [file tail $::env(BLOCK_SDC)]."
puts $report ""
puts $report [format "%-18s %-8s %-8s %10s" corner from to "slack (ns)"]
foreach corner $corners {
  set path [lindex [find_timing_paths -corner $corner -path_delay max -group_path_count 1] 0]
  if {$path eq ""} {
    error "no path is timed at $corner"
  }
  set from [get_full_name [get_property $path startpoint]]
  set to [get_full_name [get_property $path endpoint]]
  puts $report [format "%-18s %-8s %-8s %10.3f" $corner $from $to [get_property $path slack]]
}
puts $report ""
close $report
foreach corner $corners {
  report_checks -corner $corner -path_delay max -group_path_count 1 -digits 4 -fields {slew cap} >> $out/timing.txt
}
