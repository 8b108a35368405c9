* lna_esd estimated loads, used only while the protection runs as schematic:
* the wiring of its extraction, most of it the primary diodes' stripes, rings
* and straps on rfin
.subckt lna_esd_loads rfin gate vdd vss
cw_rfin_vss rfin vss 137f
cw_rfin_vdd rfin vdd 138f
cw_gate_vss gate vss 2.3f
cw_gate_vdd gate vdd 2f
.ends lna_esd_loads
