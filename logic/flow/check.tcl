read_db $::env(NAPLO_ODB)

set block [ord::get_db_block]
set microns [$block getDbUnitsPerMicron]

proc rectangle_um2 {box microns} {
    return [expr {double([$box dx]) * [$box dy] / ($microns * $microns)}]
}

# area and cells, fill left out
set cells 0
set fill 0
set cell_area 0.0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master getType] eq "CORE_SPACER"} {
        incr fill
        continue
    }
    incr cells
    set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / ($microns * $microns)}]
}
puts [format "die_area_um2 = %.1f" [rectangle_um2 [$block getDieArea] $microns]]
puts [format "core_area_um2 = %.1f" [rectangle_um2 [$block getCoreArea] $microns]]
puts [format "cell_area_um2 = %.1f" $cell_area]
puts "cells = $cells"
puts "fill_cells = $fill"

# signal nets with two or more pins and no routed wire
set unrouted 0
foreach net [$block getNets] {
    if {[$net getSigType] in {POWER GROUND} || [$net isSpecial]} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    if {[$net getWire] eq "NULL"} {
        incr unrouted
        puts "unrouted net [$net getName]"
    }
}
puts "unrouted_nets = $unrouted"

check_antennas -report_file $::env(NAPLO_ANTENNA_REPORT)
puts "== end"
