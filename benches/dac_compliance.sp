* lagoon-gain trim DAC output compliance at code 15, and the reference pin's voltage

* Supply
Vsupply supply 0 {vdd}
Rsupply supply vdd 1

* Reference sink
Iref vdd ref_gate 50u
XMSINKD ref_gate ref_gate 0 0 sky130_fd_pr__nfet_01v8 L=4 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMSINK iref ref_gate 0 0 sky130_fd_pr__nfet_01v8 L=4 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0

* Code 15 held through buf_2 cells
Vhigh high 0 {vdd}
Xbuf_code0 high 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
Xbuf_code1 high 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
Xbuf_code2 high 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
Xbuf_code3 high 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2

* Output forced to a swept voltage, and M3's own diode voltage at the code 15
* current for comparison
Xdac iref nbias code0 code1 code2 code3 vdd 0 lna_dac
Vout nbias 0 0.5
Iin3 vdd m3 387.5u
XM3 m3 m3 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=24 nf=24 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0

.control
set num_threads=1
op
let m3_v = v(m3)
set m3_value = $&m3_v

dc vout 0.4 1.7 0.005
let current = i(vout)
let floor = 0.99 * current[0]
meas dc compliance_v when current=$&floor fall=1
meas dc iref_v find v(iref) at=0.5
if compliance_v <= 0.4
  echo "Error: no compliance found"
  quit 1
end
let nbias_v = $m3_value
let headroom_v = compliance_v - nbias_v
print compliance_v
print nbias_v
print headroom_v
print iref_v
.endc

.end
