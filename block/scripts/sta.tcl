# Sign-off timing with OpenSTA (sta -no_init -exit), one corner per run: the corner's Liberty, its
# SDC and the SPEF of its RC corner (both generated from block/spec.toml).
# Environment: EBP_STA_LIB, EBP_STA_V (routed Verilog), EBP_STA_SDC, EBP_STA_SPEF,
# EBP_STA_OUT (report file), EBP_STA_READBACK (facts read from OpenSTA, for ebpcell.block.signoff).
read_liberty $::env(EBP_STA_LIB)
read_verilog $::env(EBP_STA_V)
link_design block
read_sdc $::env(EBP_STA_SDC)
read_spef $::env(EBP_STA_SPEF)
# after CTS the clock is a real tree: time it as routed (a virtual clock has no tree; no effect)
set_propagated_clock [all_clocks]
set f $::env(EBP_STA_OUT)
report_checks -path_delay max -group_path_count 3 -fields {slew cap input_pins} -digits 4 > $f
report_checks -path_delay min -group_path_count 1 -digits 4 >> $f
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $f
report_parasitic_annotation >> $f

proc ebp_capture {script} {
    sta::redirect_string_begin
    uplevel 1 $script
    return [sta::redirect_string_end]
}

# The readback: one line per fact, taken from OpenSTA's state (getters, path ends, reports), never
# from the SDC text. Units: ns and pF, or seconds and farads where the key ends in _si.
set rb [open $::env(EBP_STA_READBACK) w]
set clk [lindex [all_clocks] 0]
puts $rb "clocks [llength [all_clocks]]"
puts $rb "clock [get_property $clk name] period [get_property $clk period] waveform_si [$clk waveform] virtual [get_property $clk is_virtual]"
# the uncertainty on the worst path of each check (report_checks prints it as its own line)
foreach mm {max min} {
    set txt [ebp_capture { report_checks -path_delay $mm -format full -digits 6 }]
    if {[regexp -line {^\s*(-?[0-9.]+)\s+-?[0-9.]+\s+clock uncertainty$} $txt -> u]} {
        puts $rb "uncertainty $mm $u"
    }
}
# external delays: an input port's arrival is its input delay (nothing before it is timed); an
# output port's output delay is the margin of its output-delay check (negated for hold)
foreach port [get_ports -filter "direction == input"] {
    if {[get_full_name $port] eq [get_property $clk name]} continue
    set pin [sta::get_port_pin $port]
    puts $rb "input_delay [get_full_name $port] max [get_property $pin arrival_max_rise] min [get_property $pin arrival_min_rise]"
}
foreach port [get_ports -filter "direction == output"] {
    set m {}
    foreach pe [find_timing_paths -to $port -path_delay min_max] {
        if {[$pe is_output_delay]} { lappend m [$pe min_max] [$pe margin] }
    }
    puts $rb "output_delay_si [get_full_name $port] $m"
    puts $rb "load_si [get_full_name $port] [sta::port_ext_pin_cap $port max]"
}
# design limits: the limit and slack of the worst check (the tighter of the Liberty's and the
# SDC's limit). The gate reads the slack: OpenSTA 3.1's max_capacitance_violation_count read 0 with
# a violated check (slack -0.1 fF) in a measured case.
puts $rb "max_transition [sta::max_slew_check_limit]"
puts $rb "max_capacitance [sta::max_capacitance_check_limit]"
puts $rb "worst_slew_slack [sta::max_slew_check_slack]"
puts $rb "worst_capacitance_slack [sta::max_capacitance_check_slack]"
# derates, measured: on the single-input, positive-unate cell arc with the largest delay, the
# arrival step across the arc over the arc's own (underated) delay, late and early
set best {}
set best_d 0.0
foreach inst [get_cells *] {
    set ins [get_pins -quiet -of_objects $inst -filter "direction == input"]
    set outs [get_pins -quiet -of_objects $inst -filter "direction == output"]
    if {[llength $ins] != 1 || [llength $outs] != 1} continue
    foreach e [get_timing_edges -from $ins -to $outs] {
        if {[get_property $e sense] ne "positive_unate"} continue
        set d [get_property $e delay_max_rise]
        if {$d > $best_d} { set best_d $d; set best [list $e [lindex $ins 0] [lindex $outs 0]] }
    }
}
if {[llength $best]} {
    lassign $best e a y
    foreach mm {max min} {
        puts $rb "derate_arc $mm [get_full_name $a] [get_full_name $y] delay [get_property $e delay_${mm}_rise] from [get_property $a arrival_${mm}_rise] to [get_property $y arrival_${mm}_rise]"
    }
}
# the RC corner, as read: the wire capacitance OpenSTA annotated from the SPEF, over all nets
set wire 0.0
foreach n [get_nets *] { set wire [expr {$wire + [$n wire_capacitance [sta::cmd_scene] max]}] }
puts $rb "wire_capacitance_si $wire"
# every setup path end: slack (s); a latch end that borrows also its max and actual borrow (ns,
# from the path's time-borrowing section)
sta::set_report_path_format full
sta::set_report_path_digits 6
foreach pe [find_timing_paths -path_delay max -group_path_count 1000000 -endpoint_path_count 1] {
    set line "end [get_full_name [$pe pin]] slack_si [$pe slack] latch [$pe is_latch_check]"
    if {[$pe is_latch_check]} {
        set t [ebp_capture { sta::report_path_end $pe }]
        if {[regexp -line {max time borrow\s+(-?[0-9.]+)} $t -> mb] && [regexp -line {actual time borrow\s+(-?[0-9.]+)} $t -> ab]} {
            append line " max_borrow $mb borrow $ab"
        }
    }
    puts $rb $line
}
set pe [lindex [find_timing_paths -path_delay min] 0]
if {$pe ne ""} { puts $rb "hold_end [get_full_name [$pe pin]] slack_si [$pe slack]" }
close $rb

# the lines the report parses
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_tns -digits 4
