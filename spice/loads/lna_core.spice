* lna_core estimated loads, used only while the core runs as schematic.
* Values from the capacitance-only extraction of the drawn core, rounded; the
* kit's MIM model has no bottom-plate or fringe capacitance. Coupling to vdd
* is counted to vss.
.subckt lna_core_loads rfin lg_in gate source drain rfout cascode_source cascode_gate vss
* Cin bottom plates and the rfin line, and the top plates' fringe to them
cw_rfin rfin vss 33f
cw_lg_in lg_in vss 5.5f
cw_cin lg_in rfin 141f
* gate bar, straps and poly heads of M1's 240 fingers, Cex's fringe
cw_gate gate vss 58.5f
cw_gate_source gate source 22f
* M1's source straps, the spine and the vss strap over it, Cex's bottom plate
cw_source source vss 26f
* M1's drain straps and the bus to M2, between the source and gate straps
cw_cascode_source cascode_source source 70f
cw_cascode_source_gate cascode_source gate 12f
cw_cascode_source_drain cascode_source drain 9.5f
cw_cascode_source_vss cascode_source vss 9f
cw_cascode_source_cascode_gate cascode_source cascode_gate 4f
* M2's gate ring and the line to C3 and R1
cw_cascode_gate cascode_gate vss 101f
cw_cascode_gate_drain cascode_gate drain 2f
* drain line, M2's drain strap, R_damp's end and Cs's top plate fringe
cw_drain drain vss 8f
cw_cs drain rfout 32.5f
* Cs's and Cp's bottom plates and the pin line
cw_rfout rfout vss 28.5f
.ends lna_core_loads
