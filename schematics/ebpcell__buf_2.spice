* ebpcell__buf_2 -- buffer, drive 2 (LVS reference)
* Sizing: an inv_1-sized first stage (Wn 0.65, Wp 1.0 um) driving an inv_2-sized output stage
* (2 x (0.65/1.0) um), a stage ratio of 2; equal finger widths let the stages share diffusion.
* L = 0.15 um.
.subckt ebpcell__buf_2 A X VGND VNB VPB VPWR
XMN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1
XMP1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1
XMN2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=2
XMP2 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=2
.ends
