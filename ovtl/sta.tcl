define_corners {*}$::env(OVTL_CORNERS)
foreach corner $::env(OVTL_CORNERS) {
  puts "reading $corner"
  read_liberty -corner $corner $::env(OVTL_LIBERTY_$corner)
}
puts "reading netlist"
read_verilog $::env(OVTL_NETLIST)
link_design $::env(OVTL_TOP)
read_sdc $::env(OVTL_SDC)

foreach corner $::env(OVTL_CORNERS) {
  foreach kind {max min} {
    puts "report $corner $kind"
    report_checks -corner $corner -path_delay $kind -from [get_cells $::env(OVTL_FROM)] \
      -to [get_cells $::env(OVTL_TO)] -format full -digits 4
  }
}
puts "reports done"
