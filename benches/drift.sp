emmloop hold drift under a full-scale tone

.include spice/emmloop.spice
.include spice/ea.spice
.include benches/bench_loop.spice

.param t_pd = 1u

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

* full-scale 200 kHz tone once the loop is closed
vtone vin 0 sin(0 1 200k 16u)
xsource inp inn vin 0 baseband_source vcm={vdd/2}

* macro and bench loop
xdut vdd 0 vdd_digital inp inn fbp fbn outp outn pd clk cal_en gain1 gain0 ready emmloop
xloop outp outn ready fbp fbn pa pa 0 bench_loop vcm={vdd/2}

* Tight current and voltage tolerances, because the leakage moves each hold
* node by well under a microvolt in the window.
.option method=gear abstol=1e-15 vntol=1e-9
.control
save v(ready) v(xdut.xcore.hold_p) v(xdut.xcore.hold_n) v(xdut.xcore.ost_p) v(xdut.xcore.ost_n) v(xdut.xcore.vcm) v(pa)
tran 5n 32u

* average each hold node over one tone period at each end of the window
meas tran hold_p_early avg v(xdut.xcore.hold_p) from=17u to=22u
meas tran hold_p_late avg v(xdut.xcore.hold_p) from=27u to=32u
meas tran hold_n_early avg v(xdut.xcore.hold_n) from=17u to=22u
meas tran hold_n_late avg v(xdut.xcore.hold_n) from=27u to=32u
let slope_p = (hold_p_late - hold_p_early) / 10u
let slope_n = (hold_n_late - hold_n_early) / 10u
let leak_p_pa = slope_p * 20p * 1e12
let leak_n_pa = slope_n * 20p * 1e12

* refer the differential drift over 100 ms to the baseband input
* Attenuation 1/30 into the auxiliary pair, then 2.02 from the summing node to the input.
let drift_uv = abs(slope_p - slope_n) * 0.1 / 30 * 2.02 * 1e6

* outer node of the open switch against the reference
meas tran outer_p avg v(xdut.xcore.ost_p)-v(xdut.xcore.vcm) from=17u to=32u
meas tran outer_n avg v(xdut.xcore.ost_n)-v(xdut.xcore.vcm) from=17u to=32u
let outer_p_mv = outer_p * 1e3
let outer_n_mv = outer_n * 1e3
meas tran pa_peak max v(pa) from=22u to=32u

echo "drift_uv = $&drift_uv"
echo "leak_p_pa = $&leak_p_pa"
echo "leak_n_pa = $&leak_n_pa"
echo "outer_p_mv = $&outer_p_mv"
echo "outer_n_mv = $&outer_n_mv"
echo "pa_peak_v = $&pa_peak"
.endc
.end
