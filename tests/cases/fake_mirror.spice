* stand-in for lna_mirror: the input current into 1 kohm, and M1's gate held
* at a fixed voltage, so M1 carries one current whatever the code
.subckt lna_mirror nbias gate vdd vss
rin nbias vss 1k
vgate gate vss {gate_volts}
.ends lna_mirror
