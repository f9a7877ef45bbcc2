emmloop offset before and after cancellation

.include spice/emmloop.spice
.include benches/bench_loop.spice

.param t_pd = 1.5u
.param added_offset = 0
.param source_offset = {added_offset}

* supplies from zero: vdd_digital in 50 ns, then vdd in 1 us from 200 ns
* The run starts from zero (uic), because the powered-down operating point,
* with most nodes floating, does not converge at ss_cold.
vsupply vdd 0 pwl(0 0 200n 0 1.2u {vdd})
vdigital vdd_digital 0 pwl(0 0 50n {vdd_digital})

* pins: cal_en and pd rise as clean edges after vdd_digital has settled and
* before vdd ramps, which gives the co-simulated logic its reset edge while
* every node is still. An edge during a supply ramp made Icarus step back in
* time when ngspice rejected a step.
vpd pd_src 0 pwl(0 0 150n 0 152n {vdd_digital} {t_pd} {vdd_digital} {t_pd + 2n} 0)
rpd pd_src pd 50
vcal cal_src 0 pwl(0 0 100n 0 102n {vdd_digital})
rcal cal_src cal_en 50
vgain1 gain1_src 0 0
rgain1 gain1_src gain1 50
vgain0 gain0_src 0 0
rgain0 gain0_src gain0 50
xclock clk 0 clock_source level={vdd_digital} delay=1.3u
cready ready 0 50f

* baseband input at its zero code
vzero vin 0 0
xsource inp inn vin 0 baseband_source vcm={vdd/2} offset_in={2m + source_offset}

* macro and bench loop
xdut vdd 0 vdd_digital inp inn fbp fbn outp outn pd clk cal_en gain1 gain0 ready emmloop
xloop outp outn ready fbp fbn pa pa 0 bench_loop vcm={vdd/2}

.option method=gear
.control
save v(ready) v(pa) v(outp) v(outn) v(xdut.xcore.hold_p) v(xdut.xcore.hold_n) v(xdut.samp)
tran 5n 18.5u uic
let hold_diff = v(xdut.xcore.hold_p) - v(xdut.xcore.hold_n)

* with cancellation
meas tran pa_cal avg v(pa) from=17.5u to=18.5u
let residual_uv = abs(pa_cal) / 2 * 1e6

* hold pair across HOLD entry
meas tran t_hold when v(xdut.samp)=0.6 fall=1
let t_before = t_hold - 20n
let t_settled = t_hold + 300n
let t_late = t_hold + 500n
meas tran hold_entry find hold_diff at=$&t_before
meas tran hold_exit avg hold_diff from=$&t_settled to=$&t_late
let hold_step_uv = (hold_exit - hold_entry) * 1e6

* without cancellation: the open loop at the end of BIAS
* The hold pair still sits at the reference and the modulator is muted, so
* the OTA output carries the whole offset times Rf/Rin (50). The loop gain of
* 100 would take 1 % off it once closed.
meas tran t_sample when v(xdut.samp)=0.6 rise=1
let t_open = t_sample - 300n
let t_open_end = t_sample - 50n
let ota_out = v(outp) - v(outn)
meas tran ota_open avg ota_out from=$&t_open to=$&t_open_end
let raw_uv = abs(ota_open) / 50 * 1e6

* ready must have risen, or a dead loop would read as no residual
meas tran t_ready when v(ready)=0.6 rise=1
let ready_us = t_ready * 1e6
echo "ready_us = $&ready_us"
echo "residual_uv = $&residual_uv"
echo "raw_uv = $&raw_uv"
echo "hold_step_uv = $&hold_step_uv"
.endc
.end
