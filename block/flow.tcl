set out $::env(BLOCK_OUT)
set design chains
file mkdir $out

set_thread_count $::env(BLOCK_THREADS)

# LIBRARY
# The site must be known before the cells are read, or they lose it (ODB-0186).
read_lef $::env(TECH_LEF)
read_lef $::env(SITE_LEF)
foreach lef $::env(CELL_LEFS) {
  read_lef $lef
}
read_verilog $::env(BLOCK_NETLIST)
link_design $design

set db [ord::get_db]
set tech [$db getTech]
set dbu [$tech getDbUnitsPerMicron]
set site_name $::env(SITE)
set site ""
foreach lib [$db getLibs] {
  if {[set found [$lib findSite $site_name]] ne "NULL"} {
    set site $found
  }
}
if {$site eq ""} {
  error "no site $site_name in the LEF files"
}

proc um {value} {
  return [expr {double($value) / $::dbu}]
}

proc database_units {value} {
  return [expr {round($value * $::dbu)}]
}

# FLOORPLAN
# The rows are made as long as the cells need at this utilisation, before taps, so the block grows
# with its netlist.
set rows 8
set utilisation 0.6
set margin_sites 10
set margin_rows 1
set site_width [$site getWidth]
set row_height [$site getHeight]
set cell_area 0.0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight]}]
}
set sites_per_row [expr {int(ceil($cell_area / ($utilisation * $rows * $site_width * $row_height)))}]
set core_x0 [expr {$margin_sites * $site_width}]
set core_y0 [expr {$margin_rows * $row_height}]
set core_x1 [expr {$core_x0 + $sites_per_row * $site_width}]
set core_y1 [expr {$core_y0 + $rows * $row_height}]
set die_x1 [expr {$core_x1 + $margin_sites * $site_width}]
set die_y1 [expr {$core_y1 + $margin_rows * $row_height}]
initialize_floorplan -site $site_name \
  -die_area [list 0 0 [um $die_x1] [um $die_y1]] \
  -core_area [list [um $core_x0] [um $core_y0] [um $core_x1] [um $core_y1]]

# TRACKS
# Metal1 and Metal2 follow the cell template, counted from the core origin so
# that every placed cell sees its pins on the same tracks. Make_tracks counts
# offsets from the die origin, so they are moved by the core margin.
lassign $::env(METAL1_TRACKS) metal1_offset metal1_pitch
lassign $::env(METAL2_TRACKS) metal2_offset metal2_pitch
set metal1_offset [expr {([database_units $metal1_offset] + $core_y0) % [database_units $metal1_pitch]}]
set metal2_offset [expr {([database_units $metal2_offset] + $core_x0) % [database_units $metal2_pitch]}]
foreach layer {Metal1 Metal2} {
  make_tracks $layer \
    -x_offset [um $metal2_offset] -x_pitch $metal2_pitch \
    -y_offset [um $metal1_offset] -y_pitch $metal1_pitch
}
foreach layer {Metal3 Metal4 Metal5 TopMetal1 TopMetal2} {
  make_tracks $layer
}

# TAPS AND END CAPS
# The other cells stop their NWell and pSD at their edges, so a row end needs
# zr_tap (NW.e, pSD.a, pSD.c1). The distance is a checkerboard spacing, so 10
# gives a tap every 20 um in each row.
tapcell -tapcell_master zr_tap -endcap_master zr_tap -distance 10

# PINS
place_pins -hor_layers Metal3 -ver_layers Metal2 -corner_avoidance 5 -min_distance 2

# POWER GRID
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name core -pins Metal4 ;# the straps are the supply pins
add_pdn_stripe -grid core -layer Metal1 -width $::env(RAIL_WIDTH) -followpins
add_pdn_stripe -grid core -layer Metal4 -width 0.96 -pitch 20.16 -offset 9.6 -extend_to_boundary
add_pdn_connect -grid core -layers {Metal1 Metal4}
pdngen

# PLACEMENT
global_placement -density 0.7
detailed_placement
check_placement -verbose

# FILL
filler_placement {zr_fill_4 zr_fill_1}
global_connect
check_placement -verbose

# ROUTING
set_routing_layers -signal Metal2-Metal5
global_route
detailed_route -or_seed 17 -output_drc $out/$design.drc.rpt -verbose 1
set violations [detailed_route_num_drvs]
if {$violations != 0} {
  error "detailed routing left $violations violations, see $out/$design.drc.rpt"
}

report_design_area

# OUTPUTS
write_db $out/$design.odb
write_def $out/$design.def
# Taps and fillers have no logic and stay out of the netlist.
set physical {}
foreach lib [$db getLibs] {
  foreach master [$lib getMasters] {
    set signals 0
    foreach term [$master getMTerms] {
      if {[$term getSigType] ni {POWER GROUND}} {
        incr signals
      }
    }
    if {$signals == 0} {
      lappend physical [$master getName]
    }
  }
}
write_verilog -remove_cells $physical $out/$design.v

# PARASITICS
# Extraction drops the router's patches, so it comes after the database and
# the DEF are written.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $out/$design.spef

# ACCESS POINTS
# The router keeps one set of points for each placement pattern of a master,
# each as an offset from the placed cell's origin in its placed orientation,
# but the database gives them only as one list. Each pattern's set is found by
# clearing the patterns one at a time, last first, so this must come after
# every output has been written.
proc master_points {master} {
  set found {}
  foreach point [[ord::get_db_block] getAccessPoints] {
    set pin [$point getMPin]
    if {$pin eq "NULL" || [$pin getMaster] ne $master} {
      continue
    }
    lassign [$point getPoint] x y
    dict set found $point [list [[$pin getMTerm] getName] $x $y [[$point getLayer] getName]]
  }
  return $found
}

set patterns {}
foreach inst [[ord::get_db_block] getInsts] {
  if {[$inst getPinAccessIdx] >= 0} {
    dict set patterns [[$inst getMaster] getName] [$inst getPinAccessIdx] [$inst getOrient]
  }
}

set points [open $out/$design.access w]
puts $points "# Access points of $design by placement pattern, written by block/flow.tcl"
puts $points "units $dbu"
dict for {name orients} $patterns {
  set master [$db findMaster $name]
  foreach index [lsort -integer -decreasing [dict keys $orients]] {
    set before [master_points $master]
    foreach term [$master getMTerms] {
      foreach pin [$term getMPins] {
        $pin clearPinAccess $index
      }
    }
    set after [master_points $master]
    dict for {point fields} $before {
      if {![dict exists $after $point]} {
        lassign $fields pin x y layer
        puts $points [list $name $pin $index [dict get $orients $index] $x $y $layer]
      }
    }
  }
}
close $points
