# ----------------------------------------------------------------------------
# block/route.tcl
# OpenROAD place and route of the felane block
# ----------------------------------------------------------------------------
#
# openroad -exit -no_init block/route.tcl, with TECH_LEF, CELL_LEFS (the
# site LEF first), VERILOG, OUT and THREADS in the environment.

foreach name {TECH_LEF CELL_LEFS VERILOG OUT THREADS} {
  if {![info exists ::env($name)]} {
    puts stderr "ERROR: $name is not set"
    exit 1
  }
}
set out $::env(OUT)
set_thread_count $::env(THREADS)

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

set lane       14.40
set row_height 30.24
set lanes      12
set rows       2

# margins on the Metal2 and Metal3 pitches, so that every cell track lies
# on a block track
set margin_x 4.80
set margin_y 5.04
set core_w   [expr {$lanes * $lane}]
set core_h   [expr {$rows * $row_height}]

read_lef $::env(TECH_LEF)
foreach lef $::env(CELL_LEFS) {
  read_lef $lef
}
read_verilog $::env(VERILOG)
link_design felane_block

initialize_floorplan -site LaneSite \
  -die_area [list 0 0 [expr {$core_w + 2 * $margin_x}] [expr {$core_h + 2 * $margin_y}]] \
  -core_area [list $margin_x $margin_y [expr {$margin_x + $core_w}] [expr {$margin_y + $core_h}]]

# The floorplan snaps the core to whole row heights from the die origin,
# so the rows and the core are set again at the margin.
set block [ord::get_db_block]
set dbu   [$block getDefUnits]
set site  "NULL"
foreach lib [[ord::get_db] getLibs] {
  set found [$lib findSite LaneSite]
  if {$found != "NULL"} {
    set site $found
  }
}
if {$site == "NULL"} {
  puts stderr "ERROR: no site LaneSite in $::env(CELL_LEFS)"
  exit 1
}
foreach row [$block getRows] {
  odb::dbRow_destroy $row
}
set sites_per_row [expr {round($core_w / 0.48)}]
foreach row_index {0 1} orient {R0 MX} {
  odb::dbRow_create $block "row$row_index" $site [expr {round($margin_x * $dbu)}] \
    [expr {round(($margin_y + $row_index * $row_height) * $dbu)}] $orient HORIZONTAL \
    $sites_per_row [expr {round(0.48 * $dbu)}]
}
$block setCoreArea [odb::new_Rect [expr {round($margin_x * $dbu)}] [expr {round($margin_y * $dbu)}] \
  [expr {round(($margin_x + $core_w) * $dbu)}] [expr {round(($margin_y + $core_h) * $dbu)}]]

make_tracks Metal1    -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal2    -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal3    -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal4    -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal5    -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks TopMetal1 -x_offset 1.64 -x_pitch 3.28 -y_offset 1.64 -y_pitch 3.28

place_pins -hor_layers Metal3 -ver_layers Metal4 -corner_avoidance 10 -min_distance 2

# ----------------------------------------------------------------------------
# Taps at both row ends and in lane 6
# ----------------------------------------------------------------------------

# Taps stand at most eight lanes apart, so the twelve-lane rows take a third.
foreach row_index {0 1} orient {R0 MX} {
  set y [expr {round(($margin_y + $row_index * $row_height) * $dbu)}]
  foreach side {left mid right} x [list $margin_x [expr {$margin_x + 6 * $lane}] \
                                    [expr {$margin_x + $core_w - $lane}]] {
    set inst [$block findInst "tap${row_index}_$side"]
    if {$inst == "NULL"} {
      puts stderr "ERROR: no instance tap${row_index}_$side"
      exit 1
    }
    $inst setOrient $orient
    $inst setLocation [expr {round($x * $dbu)}] $y
    $inst setPlacementStatus FIRM
  }
}

# ----------------------------------------------------------------------------
# Latch pair
# ----------------------------------------------------------------------------

# The two-row qcml_latch is fixed in lane 2, and the hbt_latch one site to
# its right in row 0, so that their clock pins on tracks 7 and 8 end 1.44 um
# apart. Abutted, their bias rails would touch end to end (see Placement).
foreach name {mlat0 lat0} x [list [expr {$margin_x + 2 * $lane}] [expr {$margin_x + 3 * $lane + 0.48}]] {
  set inst [$block findInst $name]
  if {$inst == "NULL"} {
    puts stderr "ERROR: no instance $name"
    exit 1
  }
  $inst setOrient R0
  $inst setLocation [expr {round($x * $dbu)}] [expr {round($margin_y * $dbu)}]
  $inst setPlacementStatus FIRM
}

# ----------------------------------------------------------------------------
# Supply grid
# ----------------------------------------------------------------------------

add_global_connection -net VCC -pin_pattern {^VCC$} -power
add_global_connection -net VEE -pin_pattern {^VEE$} -ground
global_connect
set_voltage_domain -name CORE -power VCC -ground VEE

# Metal3 rails across any gap, and one TopMetal1 strap over every lane
# boundary, VCC and VEE in turn, stacked down to the Metal3 rails. Every
# cell stitches its own Metal1 rail to Metal3. pdngen's Metal1 to Metal3
# via arrays would land beside those stitches and break V1.b and V2.b, so
# the Metal1 rails are drawn below as plain stripes.
define_pdn_grid -name lanes -voltage_domains CORE -pins TopMetal1
add_pdn_stripe -grid lanes -layer Metal3 -width 1.26 -followpins
add_pdn_stripe -grid lanes -layer TopMetal1 -width 1.80 -spacing [expr {$lane - 1.80}] \
  -pitch [expr {2 * $lane}] -offset 0 -starts_with POWER -allow_out_of_core
add_pdn_connect -grid lanes -layers {Metal3 TopMetal1}
pdngen

# Metal1 rails along every row edge, with no via of their own. Without
# them the Metal1 rails of two cells in neighbouring rows, one ending where
# the other starts, meet at a single corner (M1.a, M1.b).
set metal1 [[ord::get_db_tech] findLayer Metal1]
set rail   [expr {round(1.26 * $dbu)}]
for {set edge 0} {$edge <= $rows} {incr edge} {
  set net   [$block findNet [expr {$edge % 2 ? "VCC" : "VEE"}]]
  set wire  [odb::dbSWire_create $net ROUTED]
  set y     [expr {round(($margin_y + $edge * $row_height) * $dbu)}]
  odb::dbSBox_create $wire $metal1 [expr {round($margin_x * $dbu)}] [expr {$y - $rail / 2}] \
    [expr {round(($margin_x + $core_w) * $dbu)}] [expr {$y + $rail / 2}] STRIPE
}

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

# One free site each side of a buffer. Where two bias rails touch end to
# end, the detailed router counts the second pin as never reached
# (DRT-0206), so every VBN pin is reached by a routed wire instead.
set_placement_padding -global -left 1 -right 1
global_placement -density 0.60 -skip_io
detailed_placement
check_placement -verbose

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

set_routing_layers -signal Metal2-Metal5
global_route -verbose
detailed_route -output_drc $out/route_drc.rpt -verbose 1

# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

write_db  $out/felane_block.odb
write_def $out/felane_block.def

# every signal and bias pin of every instance, with the terminals on its net
set table [open $out/pins.txt w]
puts $table "# instance cell pin net instance_pins block_pins"
foreach inst [$block getInsts] {
  foreach iterm [$inst getITerms] {
    set type [[$iterm getMTerm] getSigType]
    if {$type == "POWER" || $type == "GROUND"} {
      continue
    }
    set net [$iterm getNet]
    if {$net == "NULL"} {
      puts $table [format "%s %s %s - 0 0" [$inst getName] [[$inst getMaster] getName] \
        [[$iterm getMTerm] getName]]
    } else {
      puts $table [format "%s %s %s %s %d %d" [$inst getName] [[$inst getMaster] getName] \
        [[$iterm getMTerm] getName] [$net getName] [llength [$net getITerms]] \
        [llength [$net getBTerms]]]
    }
  }
}
close $table
