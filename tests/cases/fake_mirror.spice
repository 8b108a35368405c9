* stand-in for lna_mirror: the input current into 1 kohm, and M1's gate held
* at a fixed voltage, so M1 carries one current whatever the code; the
* cascode bias at 0.85 vdd
.subckt lna_mirror nbias gate cascode vdd vss
rin nbias vss 1k
vgate gate vss {gate_volts}
vcascode cascode vss {0.85 * vdd}
.ends lna_mirror
