read_lef $::env(OVTL_TECH_LEF)
read_lef $::env(OVTL_LEF)/ovtl_hv_site.lef
foreach name $::env(OVTL_CELLS) {
  read_lef $::env(OVTL_LEF)/$name.lef
}

set db [ord::get_db]
set block [odb::dbBlock_create [odb::dbChip_create $db [$db getTech]] row]
set site [[$db findLib ovtl_hv_site] findSite ovtl_hv_site]

# one row of every cell, each in N and flipped
set x 0
foreach {orient name} {R0 N MY FN} {
  foreach cell $::env(OVTL_CELLS) {
    set master [$db findMaster $cell]
    set instance [odb::dbInst_create $block $master ${cell}_$name]
    $instance setOrient $orient
    $instance setLocation $x 0
    $instance setPlacementStatus FIRM
    foreach term [$instance getITerms] {
      if {[[$term getMTerm] getSigType] == "SIGNAL"} {
        $term connect [odb::dbNet_create $block "${cell}_${name}_[[$term getMTerm] getName]"]
      }
    }
    set x [expr {$x + [$master getWidth]}]
  }
}
odb::dbRow_create $block row0 $site 0 0 R0 HORIZONTAL [expr {$x / [$site getWidth]}] [$site getWidth]
$block setDieArea [odb::new_Rect 0 0 $x [$site getHeight]]

source $::env(OVTL_TRACKS)
set_thread_count 1
set_routing_layers -signal Metal2-Metal5
pin_access

set count 0
foreach instance [$block getInsts] {
  foreach term [$instance getITerms] {
    if {[$term getNet] == "NULL"} continue
    puts "access [$instance getName] [[$term getMTerm] getName] [llength [$term getPrefAccessPoints]]"
    incr count
  }
}
puts "pin access done $count"
