* ebpcell__inv_4 -- inverter, drive 4 (LVS reference)
* Sizing: four times inv_1: four fingers of Wn 0.65 um and Wp 1.0 um at L = 0.15 um.
.subckt ebpcell__inv_4 A Y VGND VNB VPB VPWR
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 nf=4
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 nf=4
.ends
