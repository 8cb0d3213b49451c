read_liberty $::env(OVTL_LIBERTY)
read_verilog $::env(OVTL_NETLIST)
link_design $::env(OVTL_TOP)
read_sdc $::env(OVTL_SDC)

# The slacks are asked first. OpenSTA 3.1 crashed on an arrival property asked before any timing update.
set instance $::env(OVTL_INSTANCE)
foreach pin $::env(OVTL_PINS) {
  foreach edge {rise fall} {
    puts "slack $pin $edge [get_property [get_pins $instance/$pin] slack_min_$edge]"
  }
}

# the hold check takes the late arrival of the capturing edge
set enable [get_pins $instance/$::env(OVTL_ENABLE)]
puts "enable arrival [get_property $enable arrival_max_rise]"
puts "enable slew [get_property $enable slew_max_rise]"
puts "done"
