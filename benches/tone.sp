emmloop full-scale tone through the closed loop

.include spice/emmloop.spice
.include benches/bench_loop.spice

* feedback gain step, 0 to 3
.param step = 0

* supplies, ramped from zero
vsupply vdd 0 pwl(0 0 1u {vdd})
vdigital vdd_digital 0 pwl(0 0 50n {vdd_digital})

* modulator enabled, as in CLOSE
vready ready 0 {vdd_digital}

* closed-loop gain reference: the feedback step's gain, 0.5 dB a step
vstep_gain step_gain 0 {10**(step * 0.5 / 20)}

* full-scale 1 kHz tone, 2 Vpp differential, after the core has settled
vtone vin 0 sin(0 1 1k 20u)
xsource inp inn vin 0 baseband_source vcm={vdd/2}

* analog core in CLOSE with every loop closed, and the bench loop
* The precharge switch holds the hold pair at vcm, as after a calibration with
* no offset. A floating pair would stay at 0 V from the start. No state of
* the sequence pairs the precharge with Cf in, but the hold capacitors make the
* pair an AC ground either way (the loop bench prints hold_coupling).
xclosed vdd vdd_digital 0 inp inn fbp fbn outp outn closed_core step={step} precharge=1
xloop outp outn ready fbp fbn pa pa 0 bench_loop vcm={vdd/2}

.option method=gear
.control
save v(vin) v(pa) v(outp) v(outn) v(step_gain) v(xclosed.xcore.hold_p) v(xclosed.xcore.hold_n) v(xclosed.xcore.vcm) v(xclosed.xcore.ost_p) v(xclosed.xcore.ost_n)

* Start from zero and let the core settle for 20 us before the tone. An
* operating point of this core needs the transient fallback.
tran 100n 1.02m 0 200n uic

* The loop's gain from the input to the amplifier output is -2 over the
* feedback step's gain. The error is taken against that, less its mean over
* the period, which is the uncancelled offset.
let gain = v(step_gain)[0]
let error = v(pa) + 2 * v(vin) / gain
meas tran error_mean avg error from=20u to=1.02m
let deviation = abs(error - error_mean)
meas tran deviation_max max deviation from=20u to=1.02m
let tracking_error_pct = deviation_max / (2 / gain) * 100
let offset_mv = error_mean * 1e3

* OTA output swing and amplifier output peaks
let ota = abs(v(outp) - v(outn))
meas tran ota_peak max ota from=20u to=1.02m
meas tran pa_max_v max v(pa) from=20u to=1.02m
meas tran pa_min_v min v(pa) from=20u to=1.02m

* how far the nodes that the tone leaves alone move once the tone starts
let settle = 0
foreach node v(xclosed.xcore.hold_p) v(xclosed.xcore.hold_n) v(xclosed.xcore.vcm) v(xclosed.xcore.ost_p) v(xclosed.xcore.ost_n)
  let trace = $node
  meas tran window_start find trace at=20u
  let moved = abs(trace - window_start)
  meas tran window_moved max moved from=20u to=1.02m
  if window_moved > settle
    let settle = window_moved
  end
end
let settle_mv = settle * 1e3

echo "tracking_error_pct = $&tracking_error_pct"
echo "offset_mv = $&offset_mv"
echo "ota_peak_v = $&ota_peak"
echo "pa_max_v = $&pa_max_v"
echo "pa_min_v = $&pa_min_v"
echo "settle_mv = $&settle_mv"
.endc
.end
