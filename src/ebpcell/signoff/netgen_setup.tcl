#---------------------------------------------------------------------------------------------
# ebpcell netgen set-up for the four SKY130 MOSFETs that ebpcell draws.
# As the kit's sky130A_setup.tcl: source/drain permutable, parallel devices merged with W added,
# L critical, W and L within 1%. Unlike the kit's, nf is kept: parallel fingers add their nf
# and nf must then match exactly, so a finger count that differs is a property error.
# The nf tolerance is written 0.0: with an integer "0" netgen still compared nf with a 1% cutoff
# (measured: nf 100 against 101 matched, "cutoff=1%"); with 0.0 it fails ("cutoff=0%").
#---------------------------------------------------------------------------------------------
permute default
property default
property parallel none

set cells1 [cells list -all -circuit1]
set cells2 [cells list -all -circuit2]

foreach dev {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8 sky130_fd_pr__pfet_01v8_hvt} {
    foreach c {1 2} {
        if {[lsearch [set cells$c] $dev] >= 0} {
            permute "-circuit$c $dev" 1 3
            property "-circuit$c $dev" parallel enable
            property "-circuit$c $dev" parallel {l critical}
            property "-circuit$c $dev" parallel {w add}
            property "-circuit$c $dev" parallel {nf add}
            property "-circuit$c $dev" tolerance {w 0.01} {l 0.01} {nf 0.0}
            property "-circuit$c $dev" delete as ad ps pd mult sa sb sd nrd nrs area perim topography
        }
    }
}
