# Parasitics of the routed block by OpenRCX on the detailed routes: one SPEF per RC corner the
# timing spec uses ($out/rcx.tcl, generated from block/spec.toml, names the kit's rule file of each).
source [file join [file dirname [info script]] common.tcl]
source $out/rcx.tcl
ebp_read_libs
read_db $out/4_route.odb
define_process_corner -ext_model_index 0 X
file mkdir $out/spef
foreach rc [lsort [array names ebp_rc]] {
    extract_parasitics -ext_model_file $ebp_rc($rc)
    write_spef $out/spef/$rc.spef
}
# last: the list is the step's make target
set f [open $out/spef/extracted.txt w]
foreach rc [lsort [array names ebp_rc]] { puts $f "$rc $ebp_rc($rc)" }
close $f
