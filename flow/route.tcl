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
set out [setting ROW_OUT build/block]
set route_iterations 20

# five rows of 127 sites, with margins on the site and track grids
# tapcell puts the taps of the first and last rows 41 sites apart, so C2R (53 sites) fits only in
# the three inner rows, one to a gap. The first and last rows end 3 sites after their last tap,
# narrower than any logic cell, so FILL_X2 and FILL_X1 are always placed there.
set die {0 0 70.56 35.28}
set core {4.8 5.04 65.76 30.24}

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
if {[catch {link_design ring} message]} {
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

# floorplan, tracks and tap distance
initialize_floorplan -site PLAID_SITE -die_area $die -core_area $core
source $out/tracks.tcl

# taps
tapcell -tapcell_master TAP -distance $tap_distance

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
global_placement -density 0.6
detailed_placement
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
foreach master {TAP FILL_X1 FILL_X2 FILL_X4 FILL_X8} {
  if {![dict exists $count $master]} {
    fail "no $master in the block"
  }
}
if {$violations > 0} {
  fail "$violations violations remain after $route_iterations iterations"
}

write_db $out/ring.odb
write_def $out/ring.def
write_verilog $out/ring_routed.v
