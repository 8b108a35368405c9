* stand-in for lna_dac: 400 uA that falls by 10% per 100 mV above 1.0 V at its
* output, so 1% is lost at exactly 1.01 V; the reference pin sits at 0.5 V
.subckt lna_dac iref nbias code0 code1 code2 code3 vdd vss
bout vdd nbias i = {dac_amps} * (v(nbias) < 1.0 ? 1 : max(0, 1 - (v(nbias) - 1.0)))
vref iref vss 0.5
.ends lna_dac
