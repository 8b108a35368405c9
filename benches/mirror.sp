* lagoon-gain bias mirror: M1 current against the mirror input over the trim span

* Supply
Vsupply supply 0 {vdd}
Rsupply supply vdd 1

* Mirror input from the DAC at codes 0, 8 and 15 (16, 24 and 31 units of 12.5 uA)
Iin vdd nbias 300u
Xmirror nbias gate cascode vdd 0 lna_mirror

* Load: kit devices of M1's and M2's size as in the core, with Ls's loss
* under the source and the cascode's drain at vdd through Ld's loss. M1 is
* 240 devices of one 1 um finger, as the drawn core extracts: the kit shifts
* a corner's threshold by the instance's width, so one W=240 instance would
* part from the extracted M3's fingers at ss and ff.
XM1 cascode_source gate source 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=240 m=240 ad=0.165 as=0.165
+ pd=1.33 ps=1.33 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0
XM2 drain cascode cascode_source 0 sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=20 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
Rls source 0 0.3
Vm1 vdd ld 0
Rld ld drain 7

.control
set num_threads=1
let ratio_error = vector(3)
let m1_vds = vector(3)
let inputs = vector(3)
let inputs[0] = 200u
let inputs[1] = 300u
let inputs[2] = 387.5u
let index = 0
while index < 3
  let current = inputs[index]
  alter iin dc = $&current
  op
  if i(vm1) < current
    echo "Error: no M1 current at input $&current, or less than the input itself"
    quit 1
  end
  let ratio_error[index] = abs(i(vm1) / current / 10 - 1) * 100
  let m1_vds[index] = v(cascode_source) - v(source)
  let index = index + 1
end
let ratio_error_pct = vecmax(ratio_error)
let error_code0_pct = ratio_error[0]
let error_code8_pct = ratio_error[1]
let error_code15_pct = ratio_error[2]
let m1_vds_code15 = m1_vds[2]
let nbias_code15 = v(nbias)
print ratio_error_pct
print error_code0_pct
print error_code8_pct
print error_code15_pct
print m1_vds_code15
print nbias_code15
.endc

.end
