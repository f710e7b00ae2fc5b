# Monopitch track check
# Run from the project's root after `python3 -m monopitch.layout.build tap`:
#   openroad -no_init -exit flow/check_tracks.tcl

set_thread_count 1
set platform $::env(FLOW_HOME)/platforms/sky130hd

# read the technology, the sites and the tap
read_lef $platform/lef/sky130_fd_sc_hd.tlef
read_lef build/lef/monopitch_sites.lef
read_lef build/lef/tap.lef

# Write a one-instance netlist to a scratch file, because initialize_floorplan needs a linked block.
set netlist [file tempfile netlist_path check_tracks.v]
puts $netlist "module check_tracks ();\n  tap tap_0 ();\nendmodule"
close $netlist
read_verilog $netlist_path
link_design check_tracks
file delete $netlist_path

# six unit rows, with the core's corner on both track grids
initialize_floorplan -die_area {0 0 23.00 23.80} -core_area {4.60 4.76 18.40 19.04} \
  -site monopitch -additional_sites monopitch_double
source flow/make_tracks.tcl

# report the track grids
set block [ord::get_db_block]
set tech [ord::get_db_tech]
set dbu [$block getDbUnitsPerMicron]
proc um {value} { return [format %.3f [expr {$value / double($::dbu)}]] }
foreach grid [$block getTrackGrids] {
  set layer [$grid getTechLayer]
  set xs [$grid getGridX]
  set ys [$grid getGridY]
  puts [format "tracks %-5s %-10s x %4d from %s, y %4d from %s" [$layer getName] \
    [string tolower [$layer getDirection]] [llength $xs] [um [lindex $xs 0]] [llength $ys] [um [lindex $ys 0]]]
}

# check every row against the met1 and vertical grids
set met1 [$block findTrackGrid [$tech findLayer met1]]
set met1_y [$met1 getGridY]
set met2 [$block findTrackGrid [$tech findLayer met2]]
set met2_x [$met2 getGridX]
set rail_half [expr {round(0.24 * $dbu)}]
set clearance [expr {round((0.07 + 0.14) * $dbu)}]
set row_height [expr {round(2.38 * $dbu)}]
set failures 0
foreach row [$block getRows] {
  set site [$row getSite]
  set origin [$row getOrigin]
  set x0 [lindex $origin 0]
  set y0 [lindex $origin 1]
  set height [$site getHeight]

  # count the met1 tracks inside the row and those clear of every rail
  set rails [expr {$height / $row_height + 1}]
  set inside 0
  set free {}
  foreach y $met1_y {
    if {$y <= $y0 || $y >= $y0 + $height} { continue }
    incr inside
    set nearest [expr {abs(($y - $y0 + $row_height / 2) % $row_height - $row_height / 2)}]
    if {$nearest >= $rail_half + $clearance} {
      lappend free [um [expr {$y - $y0}]]
    }
  }

  # find the vertical track over the row's first site centre
  set centre [expr {$x0 + [$site getWidth] / 2}]
  set column [expr {[lsearch -exact $met2_x $centre] >= 0}]

  set expected_inside [expr {$height / round(0.34 * $dbu)}]
  set expected_free [expr {$expected_inside - 2 * ($rails - 1)}]
  set verdict ok
  if {$inside != $expected_inside || [llength $free] != $expected_free || !$column} {
    set verdict FAIL
    incr failures
  }
  puts [format "row %-14s %-16s %-2s y %7s: %2d met1 tracks, free at %s; site centre on a vertical track: %s; %s" \
    [$row getName] [$site getName] [$row getOrient] [um $y0] $inside $free [expr {$column ? "yes" : "no"}] $verdict]
}
puts "rows: [llength [$block getRows]], failures: $failures"
if {$failures} { exit 1 }
