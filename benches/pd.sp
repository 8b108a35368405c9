* lagoon-gain power-down switch: M1's current in power-down, the DAC set to full scale
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Supply
Vsupply supply 0 {vdd}
Rsupply supply vdd 1

* pd from a buf_2, high for power-down
.param pd_level=1
Vpd pd_in 0 {pd_level*vdd}
Xbuf_pd pd_in 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2

Xpd pd iref_pin nbias_pin vdd 0 lna_pd
Viref_pin iref iref_pin 0
Vnbias_pin nbias nbias_pin 0

* Next stage on iref: the SoC's 50 uA sink, the DAC's reference diode and,
* on the same gate line, the DAC's sources at code 15 (31 units of 2 fingers)
Iref_set vdd sink_gate 50u
XMSINKD sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 L=4 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMSINK iref sink_gate 0 0 sky130_fd_pr__nfet_01v8 L=4 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMREF iref iref vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=48 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMDAC nbias iref vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=372 nf=62 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
Ciref iref 0 1p

* Next stage on nbias: the mirror (kit devices of M4's and M3's size, R_bias,
* C_bias and the cascode bias at 0.85 vdd) and, through R_bias, M1 under its
* cascode as in the core, with Ls's and Ld's loss. M1 is 240 devices of one
* 1 um finger, as the drawn core extracts.
XRtop vdd cascode 0 sky130_fd_pr__res_high_po W=0.35 L=57
XRbottom cascode 0 0 sky130_fd_pr__res_high_po W=0.35 L=323
XM4 nbias cascode replica 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XM3 replica nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=24 nf=24 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
Cnbias nbias 0 2p
XR_bias gate nbias 0 sky130_fd_pr__res_high_po W=0.69 L=86
XM1 cascode_source gate source 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=240 m=240 ad=0.165 as=0.165
+ pd=1.33 ps=1.33 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0
XM2 drain cascode cascode_source 0 sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=20 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
Rls source 0 0.3
Vm1 vdd ld 0
Rld ld drain 7

.control
set num_threads=1

* enabled: the DAC's full current reaches M3, and lna_pd only leaks
alterparam pd_level=0
reset
op
let m1_current = i(vm1)
if m1_current < 1m
  echo "Error: M1 carries $&m1_current A with pd low, so the bias chain did not run"
  quit 1
end
let leak_nbias = abs(i(vnbias_pin)) * 1e9
let leak_iref = abs(i(viref_pin)) * 1e9
let m1_on = m1_current * 1e3
set leak_nbias_value = $&leak_nbias
set leak_iref_value = $&leak_iref
set m1_on_value = $&m1_on

* power-down: lna_pd turns the DAC off through iref and holds nbias low
alterparam pd_level=1
reset
op
let m1_off_ua = abs(i(vm1)) * 1e6
let nbias_off_mv = v(nbias) * 1e3
let iref_off_v = v(iref)
print m1_off_ua
print nbias_off_mv
print iref_off_v
echo "m1_on_ma = $m1_on_value"
echo "leak_nbias_na = $leak_nbias_value"
echo "leak_iref_na = $leak_iref_value"
.endc

.end
