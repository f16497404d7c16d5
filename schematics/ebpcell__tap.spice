* ebpcell__tap -- well and substrate tap (LVS reference)
* No devices: a p+ tap joins the substrate (VNB) to VGND and an n+ tap joins the n-well (VPB) to
* VPWR, so the cell's only ports are the two rails.
* equiv: VPWR VPB
* equiv: VGND VNB
.subckt ebpcell__tap VGND VPWR
.ends
