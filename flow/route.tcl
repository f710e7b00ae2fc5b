# Monopitch slice stack routing
# Run from the project's root after `python -m monopitch.block --arrangement NAME`:
#   BLOCK=build/block/NAME openroad -no_init -exit flow/route.tcl
# LEF_DIR names the folder of the cells' abstracts (default build/lef), THREADS the thread count (default 1).

set block_dir $::env(BLOCK)
set lef_dir [expr {[info exists ::env(LEF_DIR)] ? $::env(LEF_DIR) : "build/lef"}]
set threads [expr {[info exists ::env(THREADS)] ? $::env(THREADS) : 1}]
set_thread_count $threads
set platform $::env(FLOW_HOME)/platforms/sky130hd
set cells {tap fill_1 fill_2 fa_1 dbfa_1 dlxtp_1 dlxtn_1 icg_1 inv_1 tie}
set started [clock seconds]

# read the technology, the sites, the cells and the placed stack
read_lef $platform/lef/sky130_fd_sc_hd.tlef
read_lef $lef_dir/monopitch_sites.lef
foreach cell $cells {
  read_lef $lef_dir/$cell.lef
}
read_def $block_dir/monopitch_adder32.def
source flow/make_tracks.tcl

# check the generator's placement before anything is added
puts "check_placement of the generated placement"
check_placement -verbose

# power grid on the met1 rails with met4 straps
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect
set_voltage_domain -power VPWR -ground VGND
define_pdn_grid -name stack -pins met4
add_pdn_stripe -grid stack -layer met1 -width 0.48 -followpins

# Put one met4 strap over each column of taps, VGND and VPWR by turns from the left, because a tap column
# holds no signal pin, so the via stacks down to the rails block no pin access.
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set core_x [[$block getCoreArea] xMin]
set core_width [expr {[[$block getCoreArea] dx] / double($dbu)}]
set columns {}
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getName] eq "tap"} {
    set box [$inst getBBox]
    lappend columns [expr {([$box xMin] + [$box xMax]) / 2 - $core_x}]
  }
}
set columns [lsort -integer -unique $columns]
# pdngen refuses a strap whose offset (its centre) plus its width passes the core's edge, so the column at
# the right edge gets none; every rail still meets a strap of its net.
set nets {VGND VPWR}
set straps 0
foreach column $columns {
  set offset [expr {$column / double($dbu)}]
  if {$offset + 0.46 > $core_width} {
    puts "no strap over the tap column at [format %.3f $offset] um, at the core's edge"
    continue
  }
  set net [lindex $nets 0]
  set nets [list [lindex $nets 1] $net]
  puts "met4 strap of $net over the tap column at [format %.3f $offset] um in the core"
  add_pdn_stripe -grid stack -layer met4 -width 0.46 -nets $net -offset $offset -pitch $core_width
  incr straps
}
if {$straps < 2} {
  puts "ERROR: $straps met4 straps, needs one for each supply"
  exit 1
}
add_pdn_connect -grid stack -layers {met1 met4}
pdngen

# route the block
set_routing_layers -signal met1-met4
global_route -verbose
detailed_route -droute_end_iter 64 -verbose 1 -output_drc $block_dir/route_drc.rpt
set violations [detailed_route_num_drvs]
puts "detailed_route left $violations violations"

# report and write
check_placement -verbose
report_wire_length -net * -summary
write_def $block_dir/routed.def
write_db $block_dir/routed.odb
puts "route.tcl took [expr {[clock seconds] - $started}] s"
if {$violations > 0} {
  puts "ERROR: detailed_route left $violations violations"
  exit 1
}
