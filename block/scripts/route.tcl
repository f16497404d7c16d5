# Routing: global and detailed routing (must end with zero violations), then our fill cells,
# then the routed views: DEF, Verilog with power pins (parasitics: the rcx step, OpenRCX).
source [file join [file dirname [info script]] common.tcl]
ebp_load 3_cts.odb
ebp_routing_layers
pin_access
global_route -congestion_report_file $out/congestion.rpt -verbose
detailed_route -output_drc $out/route_drc.rpt -verbose 1 -droute_end_iter $design(drt_end_iter)
set n [detailed_route_num_drvs]
puts "ebpcell: detailed route violations: $n"
if {$n != 0} { error "detailed routing left $n violations (see $out/route_drc.rpt)" }

filler_placement $ebp(fill_cells)
check_placement -verbose
global_connect
write_def $out/block.def
write_verilog -include_pwr_gnd $out/block.v

# metrics for the report (um, um^2): die, core, and cell areas by kind
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
proc ebp_area {rect dbu} { expr {double([$rect dx]) * [$rect dy] / $dbu / $dbu} }
array set area {logic 0.0 tap 0.0 fill 0.0}
array set count {logic 0 tap 0 fill 0}
foreach inst [$block getInsts] {
    set m [$inst getMaster]
    set a [expr {double([$m getWidth]) * [$m getHeight] / $dbu / $dbu}]
    set name [$m getName]
    if {$name eq $ebp(tap_cell)} { set k tap } elseif {$name in $ebp(fill_cells)} { set k fill } else { set k logic }
    set area($k) [expr {$area($k) + $a}]
    incr count($k)
}
set f [open $out/route_metrics.txt w]
puts $f "die_area [format %.3f [ebp_area [$block getDieArea] $dbu]]"
puts $f "core_area [format %.3f [ebp_area [$block getCoreArea] $dbu]]"
puts $f "die_width [format %.3f [expr {double([[$block getDieArea] dx]) / $dbu}]]"
puts $f "die_height [format %.3f [expr {double([[$block getDieArea] dy]) / $dbu}]]"
foreach k {logic tap fill} {
    puts $f "${k}_area [format %.3f $area($k)]"
    puts $f "${k}_count $count($k)"
}
puts $f "route_violations $n"
close $f

# last: the database is the step's make target
ebp_write 4_route.odb
