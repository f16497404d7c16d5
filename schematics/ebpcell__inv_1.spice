* ebpcell__inv_1 -- inverter, drive 1 (LVS reference)
* Sizing: Wp/Wn = 1.0/0.65 um at L = 0.15 um (hvt pfet ~1.5x the nfet width to balance the rise and
* fall of a hvt pfet against an svt nfet); one finger each.
.subckt ebpcell__inv_1 A Y VGND VNB VPB VPWR
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1
.ends
