* lna_core estimated loads, used only while the core runs as schematic.
* Values from the capacitance-only extraction of the drawn core, rounded; the
* kit's MIM model has no bottom-plate or fringe capacitance. The 12 fF from the
* gate to M1's drain (cascode_source) has no port here and is left out.
.subckt lna_core_loads rfin lg_in gate source drain rfout vss
* Cin bottom plates and the rfin line, and the top plates' fringe to them
cw_rfin rfin vss 32f
cw_lg_in lg_in vss 5f
cw_cin lg_in rfin 141f
* gate bar, straps and poly heads of M1's 240 fingers, Cex's fringe
cw_gate gate vss 58f
cw_gate_source gate source 22f
* M1's source straps and pin line, Cex's bottom plate
cw_source source vss 16f
* drain line, R_damp's end and Cs's top plate fringe
cw_drain drain vss 6f
cw_cs drain rfout 33f
* Cs's and Cp's bottom plates and the pin line
cw_rfout rfout vss 29f
.ends lna_core_loads
