* lagoon-gain RF input protection: the pad's peak voltage with 1.33 A into rfin

* 1.33 A, the peak of a 2 kV HBM zap, held for 150 ns so the pulse carries the
* zap's whole 200 nC at its peak current
.param zap_amps=0
Izap 0 pad PULSE(0 {zap_amps} 10n 10n 10n 150n 1)

* The primary diodes' series resistance at amperes, which the kit's plain
* diode models leave out (the kit's ESD diode models put 1.11 ohm in series)
Rdiode pad rfin 1.11

* Powered for the leakage, then unpowered for the zap: vss on the tester's
* ground, vdd only on the clamp, the gate on M1's bias resistor
.param supply_ohm=1e-3
Vsupply supply 0 {vdd}
Vmeter supply supply_meter 0
Rsupply supply_meter vdd {supply_ohm}
Xesd rfin gate vdd 0 lna_esd
Rbias gate 0 10k

.option method=gear abstol=1e-6

.control
set num_threads=1

* the block's own supply current, the clamp's leakage most of it
op
let leakage_na = i(vmeter) * 1e9
echo "leakage_na = $&leakage_na"

alterparam supply_ohm=1e12
alterparam zap_amps=1.33
reset
* The record ends as the pulse falls: the clamp's body nodes chatter at
* microvolts once the current is gone, and ngspice then steps in picoseconds
tran 0.1n 178n 0 1n
meas tran pad_peak_v max v(pad)
meas tran clamp_peak_v max v(vdd)
let clamp_gate_volts = v(xesd.clamp_gate)
meas tran clamp_gate_at_end_v find clamp_gate_volts at=170n
meas tran clamp_at_end_v find v(vdd) at=170n
.endc

.end
