* ebpcell__fill_2 -- fill, 2 site(s) (LVS reference)
* No devices: met1/li1 rails, n-well and the pwell/nwell pins only.
.subckt ebpcell__fill_2 VGND VNB VPB VPWR
.ends
