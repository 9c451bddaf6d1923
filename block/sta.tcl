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

# CELLS WITHOUT LIBERTY
# OpenSTA links an instance of a cell that no Liberty file holds as an empty black box (warning 198),
# and times nothing into or out of it. Only the cells that the registry leaves without a Liberty view
# (BLOCK_NO_LIBERTY) may be linked so, and they are listed in the report.
set black_boxes {}
foreach instance [get_cells *] {
  set cell [get_property $instance ref_name]
  if {[llength [get_lib_cells -quiet */$cell]] == 0} {
    if {$cell ni $::env(BLOCK_NO_LIBERTY)} {
      error "[get_full_name $instance]: $cell is in no Liberty file"
    }
    dict lappend black_boxes $cell [get_full_name $instance]
  }
}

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

# UNTIMED PORTS
set idle_inputs {}
foreach port [all_inputs] {
  if {[llength [find_timing_paths -from $port -path_delay max -group_path_count 1]] == 0} {
    lappend idle_inputs [get_full_name $port]
  }
}
sta::redirect_string_begin
check_setup -verbose -unconstrained_endpoints
set unconstrained {}
foreach line [split [sta::redirect_string_end] "\n"] {
  set name [string trim $line]
  if {$name ne "" && ![string match "Warning:*" $name]} {
    lappend unconstrained $name
  }
}

# REPORT
# A path found by find_timing_paths is freed by the next search, so each
# row is written before the next search.
set report [open $out/timing.txt w]
puts $report "# Written by block/sta.tcl from $design.v, $design.spef and [file tail $::env(BLOCK_SDC)]."
puts $report ""
puts $report [format "%-18s %-8s %-8s %-8s %10s" corner group from to "slack (ns)"]
foreach corner $corners {
  set timed 0
  foreach group [sta::path_group_names] {
    set path [lindex [find_timing_paths -corner $corner -path_delay max -path_group [list $group] -group_path_count 1] 0]
    if {$path eq ""} {
      continue
    }
    incr timed
    set from [get_full_name [get_property $path startpoint]]
    set to [get_full_name [get_property $path endpoint]]
    puts $report [format "%-18s %-8s %-8s %-8s %10.3f" $corner $group $from $to [get_property $path slack]]
  }
  if {$timed == 0} {
    error "no path is timed at $corner"
  }
}
puts $report ""

set untimed {}
if {[dict size $black_boxes] != 0} {
  lappend untimed "Cells with no Liberty view yet are linked as black boxes, and no path is timed into or out of them:"
  dict for {cell instances} $black_boxes {
    lappend untimed "  $cell: [join [lsort -dictionary $instances]]"
  }
}
if {[llength $idle_inputs] != 0} {
  lappend untimed "Inputs that start no timed path: [join [lsort -dictionary $idle_inputs]]"
}
if {[llength $unconstrained] != 0} {
  lappend untimed "Outputs that no timed path reaches: [join [lsort -dictionary $unconstrained]]"
}
if {[llength $untimed] != 0} {
  puts $report [join $untimed "\n"]
  puts $report ""
}
close $report
foreach corner $corners {
  report_checks -corner $corner -path_delay max -group_path_count 1 -digits 4 -fields {slew cap} >> $out/timing.txt
}
