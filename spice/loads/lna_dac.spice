* lna_dac estimated loads, used only while the DAC runs as schematic
.subckt lna_dac_loads iref nbias vss
* nbias line along the switch row
cw_nbias nbias vss 30f
* gate line on metal2 along the unit row
cw_iref iref vss 20f
.ends lna_dac_loads
