# Shared by every OpenROAD step. Environment (set by block/Makefile):
#   EBP_OUT   build folder of the block (config.tcl, step databases, reports)
#   EBP_TLEF  the kit's technology LEF (by path in PDK_ROOT)
#   EBP_LEF   our library LEF; EBP_LIB_TT the Liberty file of the corner OpenROAD works at
#   EBP_SDC   the SDC of that corner (generated from block/spec.toml)
source $::env(EBP_OUT)/config.tcl
source [file join [file dirname [info script]] design.tcl]
set out $::env(EBP_OUT)

proc ebp_read_libs {} {
    read_lef $::env(EBP_TLEF)
    read_lef $::env(EBP_LEF)
    read_liberty $::env(EBP_LIB_TT)
}

# Load the database a step starts from (and the constraints).
proc ebp_load {odb} {
    ebp_read_libs
    read_db $::env(EBP_OUT)/$odb
    read_sdc $::env(EBP_SDC)
    ebp_rc
}

# Wire parasitics from the technology LEF's own per-layer R and C (no numbers here).
proc ebp_rc {} {
    global design
    set_wire_rc -signal -layer $design(rc_signal_layer)
    set_wire_rc -clock -layer $design(rc_clock_layer)
}

proc ebp_routing_layers {} {
    global design
    set_routing_layers -signal $design(min_layer)-$design(max_layer)
    set_routing_layers -clock $design(min_clock_layer)-$design(max_layer)
}

proc ebp_write {odb} {
    write_db $::env(EBP_OUT)/$odb
}

# Cells instantiated on purpose (the every-cell census): never resized or removed.
proc ebp_keep {} {
    set keep [get_cells -quiet *keep_*]
    if {[llength $keep]} { set_dont_touch $keep }
}
