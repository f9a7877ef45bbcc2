emmloop full-scale tone through the closed loop

.include spice/emmloop.spice
.include spice/ea.spice
.include benches/bench_loop.spice

* feedback gain step, 0 to 3
.param step = 0

* supplies
vsupply vdd 0 {vdd}
vdigital vdd_digital 0 {vdd_digital}

* modulator enabled, as in CLOSE
vready ready 0 {vdd_digital}

* closed-loop gain reference: the feedback step's gain, 0.5 dB a step
vstep_gain step_gain 0 {10**(step * 0.5 / 20)}

* full-scale 1 kHz tone, 2 Vpp differential
vtone vin 0 sin(0 1 1k)
xsource inp inn vin 0 baseband_source vcm={vdd/2}

* analog core in CLOSE with every loop closed, and the bench loop
xclosed vdd vdd_digital 0 inp inn fbp fbn outp outn closed_core step={step}
xloop outp outn ready fbp fbn pa pa 0 bench_loop vcm={vdd/2}

* hold pair anchored to the reference, as after a calibration with no offset
ranchor_p xclosed.xcore.hold_p xclosed.xcore.vcm 1g
ranchor_n xclosed.xcore.hold_n xclosed.xcore.vcm 1g

.option method=gear
.control
save v(vin) v(pa) v(outp) v(outn) v(step_gain)
tran 100n 1m 0 200n

* The loop's gain from the input to the amplifier output is -2 over the
* feedback step's gain. The error is taken against that, less its mean over
* the period, which is the uncancelled offset.
let gain = v(step_gain)[0]
let error = v(pa) + 2 * v(vin) / gain
meas tran error_mean avg error from=0 to=1m
let deviation = abs(error - error_mean)
meas tran deviation_max max deviation from=0 to=1m
let tracking_error_pct = deviation_max / (2 / gain) * 100
let offset_mv = error_mean * 1e3

* OTA output swing and amplifier output peaks
let ota = abs(v(outp) - v(outn))
meas tran ota_peak_v max ota from=0 to=1m
meas tran pa_max_v max v(pa) from=0 to=1m
meas tran pa_min_v min v(pa) from=0 to=1m

echo "tracking_error_pct = $&tracking_error_pct"
echo "offset_mv = $&offset_mv"
echo "ota_peak_v = $&ota_peak_v"
echo "pa_max_v = $&pa_max_v"
echo "pa_min_v = $&pa_min_v"
.endc
.end
