* lagoon-gain HBM zap on rfin: M1's largest gate-source and gate-drain voltage
* HBM network: 100 pF charged to the zap voltage is written as an uncharged
* 100 pF behind a step, whose 10 ns ramp gives the current its rise
.param zap=2000
Vzap charge 0 PWL(0 0 1n 0 11n {zap})
Chbm charge hbm 100p
Rhbm hbm rfin 1.5k

* Tester ground on vss or on vdd; the other rail floats on the macro's own
* decoupling
.param vss_to_ground=1e-3 vdd_to_ground=1e9
Rvss vss 0 {vss_to_ground}
Rvdd vdd 0 {vdd_to_ground}

* Unpowered macro with its logic off: the register block is left out and its
* outputs rest on vss, as an unpowered block's would. Its cells would add only
* their junctions across the rails, beside the core's 42 pF of decoupling, at
* ten times the zap's CPU time.
Xdut rfin rfout vdd vss iref code0 code1 code2 code3 pd lna_analog
Rrfout rfout 0 1G
Riref iref 0 1G
Rcode0 code0 vss 1Meg
Rcode1 code1 vss 1Meg
Rcode2 code2 vss 1Meg
Rcode3 code3 vss 1Meg
Rpd pd vss 1Meg

* Gear integration for the zap's sharp corners, set here and not in .control
* so that reset keeps it
.option method=gear

.control
set num_threads=1
let gate_source_worst = 0
let gate_drain_worst = 0
let clamp_worst = 0
let pad_worst = 0

foreach vss_ohm 1e-3 1e9
  let vdd_ohm = 1e6 / $vss_ohm
  if $vss_ohm < 1
    set grounded = vss
  else
    set grounded = vdd
  end
  foreach zap 2000 -2000
    alterparam vss_to_ground=$vss_ohm
    alterparam vdd_to_ground=$&vdd_ohm
    alterparam zap=$zap
    reset

    * A zap that lifts a floating rail past 10 V has already failed (the clamp
    * holds it near 2.3 V) and would run on into junction breakdown at a
    * crawl, so the record stops there. reset clears the conditions.
    stop when v(vdd) > 10
    stop when v(vss) < -10
    tran 0.1n 1u 0 1n

    * M1's gate, source and drain (cascode_source) as lna_analog joins them
    let gate_source = abs(v(xdut.gate) - v(xdut.source))
    let gate_drain = abs(v(xdut.gate) - v(xdut.cascode_source))
    let clamp = abs(v(vdd) - v(vss))
    let pad = abs(v(rfin))
    let gs_peak = vecmax(gate_source)
    let gd_peak = vecmax(gate_drain)
    let clamp_peak = vecmax(clamp)
    let pad_peak = vecmax(pad)
    let record_ns = time[length(time) - 1] * 1e9
    echo "zap $zap V, $grounded grounded, $&record_ns ns: gate-source $&gs_peak V, gate-drain $&gd_peak V, clamp $&clamp_peak V, pad $&pad_peak V"
    if gs_peak > gate_source_worst
      let gate_source_worst = gs_peak
    end
    if gd_peak > gate_drain_worst
      let gate_drain_worst = gd_peak
    end
    if clamp_peak > clamp_worst
      let clamp_worst = clamp_peak
    end
    if pad_peak > pad_worst
      let pad_worst = pad_peak
    end
  end
end

echo "gate_source_peak_v = $&gate_source_worst"
echo "gate_drain_peak_v = $&gate_drain_worst"
echo "clamp_peak_v = $&clamp_worst"
echo "pad_peak_v = $&pad_worst"
.endc

.end
