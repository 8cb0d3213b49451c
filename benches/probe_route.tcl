read_lef $::env(OVTL_TECH_LEF)
read_lef $::env(OVTL_LEF)/ovtl_hv_site.lef
foreach name $::env(OVTL_CELLS) {
  read_lef $::env(OVTL_LEF)/$name.lef
}
read_verilog $::env(OVTL_NETLIST)
link_design probe

initialize_floorplan -die_area $::env(OVTL_DIE) -core_area $::env(OVTL_DIE) -site ovtl_hv_site
source $::env(OVTL_TRACKS)
set_thread_count 1
set_routing_layers -signal Metal2-Metal5

global_placement -density $::env(OVTL_DENSITY)
detailed_placement
check_placement

global_route
set start [clock milliseconds]
detailed_route -output_drc drc.rpt -verbose 1
puts "detailed route took [expr {([clock milliseconds] - $start) / 1000.0}] s"
write_def routed.def
puts "probe route done"
