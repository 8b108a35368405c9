* lna_mirror estimated loads, used only while the mirror runs as schematic
.subckt lna_mirror_loads nbias gate vss
cw_nbias nbias vss 10f
* R_bias over field, its gate end
cw_gate gate vss 5f
.ends lna_mirror_loads
