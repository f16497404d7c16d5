* ebpcell__fill_1 -- fill, 1 site(s) (LVS reference)
* No devices: met1/li1 rails, n-well and the pwell/nwell pins only.
.subckt ebpcell__fill_1 VGND VNB VPB VPWR
.ends
