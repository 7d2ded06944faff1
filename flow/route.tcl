proc setting {name default} {
  if {[info exists ::env($name)] && $::env($name) ne ""} {
    return $::env($name)
  }
  return $default
}

proc fail {message} {
  puts stderr "route: $message"
  exit 1
}

set kit [setting PDK_ROOT ""]
set tech_lef [setting ROW_TECH_LEF $kit/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef]
set cell_lef [setting ROW_LEF build/lef/plaid.lef]
set netlist [setting ROW_NETLIST flow/ring.v]
set top [setting ROW_TOP ring]
set out [setting ROW_OUT build/block]
set utilisation [setting ROW_UTILISATION ""]
set required [setting ROW_REQUIRED {TAP FILL_X1 FILL_X2 FILL_X4 FILL_X8}]
set route_iterations 20

# five rows of 127 sites, with margins on the site and track grids
# tapcell puts the taps of the first and last rows 41 sites apart, so a C2R wider than that fits
# only in the three inner rows. The first and last rows end 3 sites after their last tap,
# narrower than any logic cell, so FILL_X2 and FILL_X1 are always placed there.
set die [setting ROW_DIE {0 0 70.56 35.28}]
set core [setting ROW_CORE {4.8 5.04 65.76 30.24}]

# libraries and netlist
if {$kit eq "" && ![info exists ::env(ROW_TECH_LEF)]} {
  fail "PDK_ROOT is not set, so the kit's technology LEF cannot be found"
}
foreach path [list $tech_lef $cell_lef $netlist] {
  if {![file readable $path]} {
    fail "cannot read $path"
  }
}
read_lef $tech_lef
read_lef $cell_lef
read_verilog $netlist
if {[catch {link_design $top} message]} {
  fail "cannot link $netlist: $message"
}

# a misspelled pin or net only warns at link, and would leave a gate floating
foreach inst [[ord::get_db_block] getInsts] {
  foreach iterm [$inst getITerms] {
    set pin "[$inst getName]/[[$iterm getMTerm] getName]"
    if {[[$iterm getMTerm] getSigType] ne "SIGNAL"} {
      continue
    }
    set net [$iterm getNet]
    if {$net eq "NULL"} {
      fail "$pin is not connected in $netlist"
    }
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} {
      fail "net [$net getName] reaches only $pin in $netlist"
    }
  }
}

# cell area and site, in database units
set block [ord::get_db_block]
set units [$block getDbUnitsPerMicron]
set site ""
foreach lib [[ord::get_db] getLibs] {
  if {[set found [$lib findSite PLAID_SITE]] ne "NULL"} {
    set site $found
  }
}
if {$site eq ""} {
  fail "no LEF defines PLAID_SITE"
}
set site_width [$site getWidth]
set row_height [$site getHeight]
set cell_area 0
foreach inst [$block getInsts] {
  set cell_area [expr {$cell_area + [[$inst getMaster] getWidth] * [[$inst getMaster] getHeight]}]
}

# a core near square that the cells fill to the given utilisation, keeping the margins of die and core
if {$utilisation ne ""} {
  if {![string is double -strict $utilisation] || $utilisation <= 0 || $utilisation > 100} {
    fail "ROW_UTILISATION must be a percentage above 0 and at most 100, not $utilisation"
  }
  set area [expr {$cell_area * 100.0 / $utilisation}]
  set rows [expr {max(1, round(sqrt($area) / $row_height))}]
  set sites [expr {int(ceil($area / ($rows * $row_height * $site_width)))}]
  lassign $die die_x0 die_y0 die_x1 die_y1
  lassign $core core_x0 core_y0 core_x1 core_y1
  set width [expr {double($sites * $site_width) / $units}]
  set height [expr {double($rows * $row_height) / $units}]
  set core [list $core_x0 $core_y0 [format %.3f [expr {$core_x0 + $width}]] [format %.3f [expr {$core_y0 + $height}]]]
  set die [list $die_x0 $die_y0 [format %.3f [expr {$die_x1 - $core_x1 + $core_x0 + $width}]] \
    [format %.3f [expr {$die_y1 - $core_y1 + $core_y0 + $height}]]]
}
lassign $core core_x0 core_y0 core_x1 core_y1
set rows [expr {round(($core_y1 - $core_y0) * $units / $row_height)}]
set sites [expr {round(($core_x1 - $core_x0) * $units / $site_width)}]
set target [expr {$utilisation eq "" ? "" : " for $utilisation % utilisation"}]
puts [format "route: core of %d rows by %d sites%s, cells take %.1f %% of it" $rows $sites $target \
  [expr {100.0 * $cell_area / ($rows * $row_height * $sites * $site_width)}]]

# floorplan, tracks and tap distance
initialize_floorplan -site PLAID_SITE -die_area $die -core_area $core
source $out/tracks.tcl

# taps
tapcell -tapcell_master TAP -distance $tap_distance

# free sites before, between and after the taps of each row, from the bottom row up
set taps [dict create]
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getName] eq "TAP"} {
    set box [$inst getBBox]
    dict lappend taps [$box yMin] [list [$box xMin] [$box xMax]]
  }
}
set spans {}
foreach row [$block getRows] {
  set box [$row getBBox]
  lappend spans [list [$box yMin] [$box xMin] [$box xMax]]
}
set number 0
foreach span [lsort -integer -index 0 $spans] {
  lassign $span y edge end
  set gaps {}
  if {[dict exists $taps $y]} {
    foreach tap [lsort -integer -index 0 [dict get $taps $y]] {
      lappend gaps [expr {([lindex $tap 0] - $edge) / $site_width}]
      set edge [lindex $tap 1]
    }
  }
  lappend gaps [expr {($end - $edge) / $site_width}]
  puts "route: tap gaps of row [incr number], in sites: [join $gaps]"
}

# power grid
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name core -pins {Metal4}
add_pdn_stripe -grid core -layer Metal1 -width 0.48 -followpins
add_pdn_stripe -grid core -layer Metal4 -width 0.96 -pitch 19.2 -offset 4.8
add_pdn_connect -grid core -layers {Metal1 Metal4}
pdngen

# pins and placement
place_pins -hor_layers Metal3 -ver_layers Metal2
# gpl raises a target density below the block's utilisation to uniform density, with a warning
if {[catch {global_placement -density 0.6} message]} {
  fail "global placement failed: $message"
}
if {[catch {detailed_placement} message]} {
  fail "detailed placement failed: $message"
}
check_placement

# routing
set_routing_layers -signal Metal2-Metal5
global_route -congestion_iterations 50
detailed_route -droute_end_iter $route_iterations -or_seed 1 -verbose 1
set violations [drt::detailed_route_num_drvs]
puts "route: $violations violations after detailed routing"

# fillers
filler_placement {FILL_X8 FILL_X4 FILL_X2 FILL_X1}
global_connect
check_placement

# cells by master
set count [dict create]
foreach inst [[ord::get_db_block] getInsts] {
  dict incr count [[$inst getMaster] getName]
}
dict for {master number} $count {
  puts "route: $number $master"
}
foreach master $required {
  if {![dict exists $count $master]} {
    fail "no $master in the block"
  }
}
if {$violations > 0} {
  # kept under its own name for the routing report, so that no later step takes it for a clean block
  write_def $out/${top}_failed.def
  fail "$violations violations remain after $route_iterations iterations"
}

write_db $out/$top.odb
write_def $out/$top.def
write_verilog $out/${top}_routed.v
