* lagoon-gain analog top: core, bias chain, lumped inductors and estimated loads
.subckt lna_analog rfin rfout vdd vss iref code0 code1 code2 code3 pd

xcore rfin lg_in gate source drain rfout cascode cascode_source cascode_gate vdd vss lna_core
xmirror nbias gate cascode vdd vss lna_mirror
xdac iref nbias code0 code1 code2 code3 vdd vss lna_dac
xpd pd iref nbias vdd vss lna_pd
xesd esd_rfin gate vdd vss lna_esd

* off-chip of the drawn core
xlg lg_in lg_gate ind_q15 inductance=9.4n
xls source ls_return ind_q15 inductance=0.4n
* Ld with the output match is matched best a little above the band
xld vdd drain ind_q15 inductance=6.55n

* M1's source path to the vss plane, which the extraction leaves out: three
* 185 ohm contacts and two mcons on each of 130 source columns (0.61 ohm),
* the rows' metal2 straps and via2 (0.27 ohm), the metal3 spine to the pin
* (0.33 ohm), and the two vss pins' straps down to the plane (0.17 ohm and
* 18 pH at 2.4 GHz, with 9 pH of the spine). M3's row drops as much on its
* own contacts and straps, which no view carries, so here M1 runs about 4%
* under its mirrored current, on the safe side for gain and noise.
lsource_est ls_return source_return 27p
rsource_est source_return vss 1.4

* M1's gate resistance, which the kit's model and a capacitance-only
* extraction leave out: 240 drawn fingers of 1 um, each 48.2 ohm/sq poly
* contacted at one end (154 ohm with its head) through one 145 ohm poly
* contact and one 9.3 ohm mcon, 1.29 ohm in parallel, and 0.38 ohm of
* straps, bar and lead
rgate_est lg_gate gate 1.7

* The primary diodes' series resistance at amperes, which the kit's plain
* diode models leave out; the kit's ESD diode models put 1.11 ohm in series.
* One resistor serves both diodes, since only one of them conducts in a zap.
resd_est rfin esd_rfin 1.11

* Estimated loads inside each drawn block, included by the benches only
* while that block runs as schematic (spice/loads/)
xcore_loads rfin lg_in gate source drain rfout cascode_source cascode_gate vss lna_core_loads
xmirror_loads nbias gate vss lna_mirror_loads
xdac_loads iref nbias vss lna_dac_loads
xesd_loads esd_rfin gate vdd vss lna_esd_loads

* Estimated wires between the blocks, which are not drawn together yet
cw_gate gate vss 5f
cw_nbias nbias vss 5f
cw_cascode cascode vss 5f
cw_iref iref vss 5f
cw_code0 code0 vss 5f
cw_code1 code1 vss 5f
cw_code2 code2 vss 5f
cw_code3 code3 vss 5f
cw_pd pd vss 5f

.ends lna_analog
