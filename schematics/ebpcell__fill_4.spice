* ebpcell__fill_4 -- fill, 4 site(s) (LVS reference)
* No devices: met1/li1 rails, n-well and the pwell/nwell pins only.
.subckt ebpcell__fill_4 VGND VNB VPB VPWR
.ends
