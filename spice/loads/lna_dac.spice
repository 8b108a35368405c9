* lna_dac estimated loads, used only while the DAC runs as schematic.
* Totals from the capacitance-only extraction of the drawn DAC, rounded, with
* the coupling to vdd, base, dump and the unit nodes lumped to vss.
.subckt lna_dac_loads iref nbias vss
* nbias line along the switch row, beside the base and dump lines
cw_nbias nbias vss 63f
* gate line on metal2 along the unit row, under the vdd sheet on metal3
cw_iref iref vss 183f
.ends lna_dac_loads
