emmloop wake-up into a closed, offset-corrected loop

.include spice/emmloop.spice
.include benches/bench_loop.spice

.param t_pd = 2u
.param t_gain = 17.5u
* added to the source's own 2 mV, for the correction-range sweep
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
* gain pins: step 0 through the wake-up, step 3 after ready (latched, so no effect)
vgain1 gain1_src 0 pwl(0 0 {t_gain} 0 {t_gain + 2n} {vdd_digital})
rgain1 gain1_src gain1 50
vgain0 gain0_src 0 pwl(0 0 {t_gain} 0 {t_gain + 2n} {vdd_digital})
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
save v(pd) v(ready) v(pa) v(outp) v(outn) v(xdut.xcore.hold_p) v(xdut.xcore.hold_n)
+ v(xdut.xcore.vcm) v(xdut.samp)
tran 5n 20u uic

* hold pair's common mode against vcm as the switch opens at HOLD entry
let hold_cm = (v(xdut.xcore.hold_p) + v(xdut.xcore.hold_n)) / 2 - v(xdut.xcore.vcm)
meas tran t_hold when v(xdut.samp)=0.5 fall=1
meas tran hold_cm_entry find hold_cm at=$&t_hold
let hold_cm_signed_mv = hold_cm_entry * 1e3
let hold_cm_mv = abs(hold_cm_signed_mv)
echo "hold_cm_mv = $&hold_cm_mv"
echo "hold_cm_signed_mv = $&hold_cm_signed_mv"

* hand the waveform to the wake-up measurement
set wr_singlescale
set wr_vecnames
wrdata wakeup.txt v(pd) v(ready) v(pa) v(outp) v(outn) v(xdut.xcore.hold_p) v(xdut.xcore.hold_n)
.endc
.end
