* lagoon-gain trim DAC linearity: output current at all 16 codes into M3's size
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Code step, counting up from 0 to 15
.param step=500n
.csparam step={step}

* Supply
Vsupply supply 0 {vdd}
Lsupply supply supply_mid 0.5n
Rsupply supply_mid vdd 1

* Reference sink
Iref vdd ref_gate 50u
XMSINKD ref_gate ref_gate 0 0 sky130_fd_pr__nfet_01v8 L=4 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMSINK iref ref_gate 0 0 sky130_fd_pr__nfet_01v8 L=4 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
Ciref iref 0 1p

* Code inputs
Vcode0 code0_in 0 PULSE(0 {vdd} {step} 200p 200p {step-200p} {2*step})
Vcode1 code1_in 0 PULSE(0 {vdd} {2*step} 200p 200p {2*step-200p} {4*step})
Vcode2 code2_in 0 PULSE(0 {vdd} {4*step} 200p 200p {4*step-200p} {8*step})
Vcode3 code3_in 0 PULSE(0 {vdd} {8*step} 200p 200p {8*step-200p} {16*step})
Xbuf_code0 code0_in 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
Xbuf_code1 code1_in 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
Xbuf_code2 code2_in 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
Xbuf_code3 code3_in 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2

* DAC into its next stage: a kit device of M3's size, diode-connected, and
* the mirror's bias capacitor
Xdac iref nbias code0 code1 code2 code3 vdd 0 lna_dac
Vm3 nbias m3 0
XM3 m3 m3 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=24 nf=24 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
Cnbias nbias 0 2p

.save i(vm3)

.control
set num_threads=1
let tstop = 16 * step
tran 1n $&tstop

* M3 current per code, averaged near the end of its step
let current = vector(16)
let code = 0
while code < 16
  let t_end = (code + 1) * step - 10n
  let t_start = t_end - 100n
  let i_code = -1
  meas tran i_code avg i(vm3) from=$&t_start to=$&t_end
  if i_code <= 0
    echo "Error: no M3 current for code $&code"
    quit 1
  end
  let current[code] = i_code
  let code = code + 1
end

* Linearity against the line through codes 0 and 15
let lsb = (current[15] - current[0]) / 15
let inl = (current - current[0]) / lsb - vector(16)
let dnl = (current[1,15] - current[0,14]) / lsb - 1
let inl_lsb = vecmax(abs(inl))
let dnl_lsb = vecmax(abs(dnl))
* Span against the DAC's own code 8, so an error of the reference path common
* to every code cancels
let span_low = current[0] / current[8]
let span_high = current[15] / current[8]
print inl_lsb
print dnl_lsb
print span_low
print span_high
.endc

.end
