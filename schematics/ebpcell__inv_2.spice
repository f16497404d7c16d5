* ebpcell__inv_2 -- inverter, drive 2 (LVS reference)
* Sizing: twice inv_1: two fingers of Wn 0.65 um and Wp 1.0 um at L = 0.15 um.
.subckt ebpcell__inv_2 A Y VGND VNB VPB VPWR
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=2
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=2
.ends
