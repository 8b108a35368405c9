* lagoon-gain RF input protection: the pad's peak voltage with 1.33 A into rfin

* 1.33 A, the peak of a 2 kV HBM zap, held for 150 ns so the pulse carries the
* zap's whole 200 nC at its peak current
Izap 0 pad PULSE(0 1.33 10n 10n 10n 150n 1)

* The primary diodes' series resistance at amperes, which the kit's plain
* diode models leave out (the kit's ESD diode models put 1.11 ohm in series)
Rdiode pad rfin 1.11

* Unpowered: vss on the tester's ground, vdd only on the clamp, the gate on
* M1's bias resistor
Xesd rfin gate vdd 0 lna_esd
Rbias gate 0 10k
Rfloat vdd 0 1G

.control
set num_threads=1
option method=gear
tran 0.1n 400n 0 1n
meas tran pad_peak_v max v(pad)
meas tran clamp_peak_v max v(vdd)
let clamp_gate_volts = v(xesd.clamp_gate)
meas tran clamp_gate_at_end_v find clamp_gate_volts at=170n
meas tran clamp_at_end_v find v(vdd) at=170n
.endc

.end
