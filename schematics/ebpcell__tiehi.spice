* ebpcell__tiehi -- tie-high (LVS reference)
* The output is held by a device, never strapped to the rail: XMP (gate at n1) pulls HI to VPWR;
* n1 is held low by the diode-connected XMN, so no gate is tied to a rail directly.
* Sizing: minimum devices (Wn 0.42, Wp 0.65 um, L = 0.15 um).
.subckt ebpcell__tiehi HI VGND VNB VPB VPWR
XMN n1 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XMP HI n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15 nf=1
.ends
