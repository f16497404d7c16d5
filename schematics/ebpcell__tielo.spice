* ebpcell__tielo -- tie-low (LVS reference)
* The output is held by a device: XMN (gate at n2) pulls LO to VGND; n2 is held high by the
* diode-connected XMP. Sizing: minimum devices (Wn 0.42, Wp 0.65 um, L = 0.15 um).
.subckt ebpcell__tielo LO VGND VNB VPB VPWR
XMP n2 n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15 nf=1
XMN LO n2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
.ends
