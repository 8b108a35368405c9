* lna_core estimated loads, used only while the core runs as schematic.
* MIM bottom plates to substrate at 0.012 fF/um2 plus 0.074 fF/um of edge
* (metal3 over field); the kit's MIM model has none.
.subckt lna_core_loads rfin lg_in gate source drain rfout vss
* Cin bottom plates (2 x 28 x 28 um) and the pin wire
cw_rfin rfin vss 40f
cw_lg_in lg_in vss 8f
* gate line across M1's 120 fingers and Cex
cw_gate gate vss 20f
* M1 source strap and Cex bottom plate
cw_source source vss 12f
* M2 drains, R_damp and the Cs top plate's wire
cw_drain drain vss 25f
* Cs bottom plate and the pin wire
cw_rfout rfout vss 15f
.ends lna_core_loads
