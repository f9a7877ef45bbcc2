emmloop wake-up with the hold pair parked at a rail

.include spice/emmloop.spice
.include spice/ea.spice
.include benches/bench_loop.spice

.param t_pd = 1u
* hold_level 0 starts the pair at ground, 1 at vdd
.param hold_level = 0

* supplies
vsupply vdd 0 {vdd}
vdigital vdd_digital 0 {vdd_digital}

* pins: pd is high from the start, with a 4 ns dip at 10 ns because the co-simulated
* logic sees only changes and needs an edge for its reset
vpd pd_src 0 pwl(0 {vdd_digital} 10n {vdd_digital} 12n 0 14n 0 16n {vdd_digital} {t_pd} {vdd_digital} {t_pd + 2n} 0)
rpd pd_src pd 50
vcal cal_src 0 {vdd_digital}
rcal cal_src cal_en 50
vgain1 gain1_src 0 0
rgain1 gain1_src gain1 50
vgain0 gain0_src 0 0
rgain0 gain0_src gain0 50
xclock clk 0 clock_source level={vdd_digital}
cready ready 0 50f

* baseband input at its zero code
vzero vin 0 0
xsource inp inn vin 0 baseband_source vcm={vdd/2}

* macro and bench loop
xdut vdd 0 vdd_digital inp inn fbp fbn outp outn pd clk cal_en gain1 gain0 ready emmloop
xloop outp outn ready fbp fbn pa pa 0 bench_loop vcm={vdd/2}

* hold pair drifted to a rail in a long power-down
.ic v(xdut.xcore.hold_p)={hold_level * vdd} v(xdut.xcore.hold_n)={hold_level * vdd}

.option method=gear
.control
save v(ready) v(pa) v(xdut.xcore.hold_p)
tran 5n 20u
meas tran hold_start find v(xdut.xcore.hold_p) at=10n
meas tran pa_end avg v(pa) from=19u to=20u
let residual_uv = abs(pa_end) / 2 * 1e6
echo "hold_start_v = $&hold_start"
echo "residual_uv = $&residual_uv"
.endc
.end
