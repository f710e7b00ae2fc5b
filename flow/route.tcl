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
add_pdn_stripe -grid stack -layer met4 -width 1.6 -pitch 13.8 -offset 6.9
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
