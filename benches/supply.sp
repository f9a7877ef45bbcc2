emmloop supply current, active and in power-down

.include spice/emmloop.spice
.include benches/bench_loop.spice

.param t_pd = 1.5u
.param t_sleep = 18.5u

* supplies from zero: vdd_digital in 50 ns, then vdd in 1 us from 200 ns
* The run starts from zero (uic), because the powered-down operating point,
* with most nodes floating, does not converge at ss_cold.
vsupply vdd 0 pwl(0 0 200n 0 1.2u {vdd})
vdigital vdd_digital 0 pwl(0 0 50n {vdd_digital})

* pins: cal_en and pd rise as clean edges after vdd_digital has settled and
* before vdd ramps, which gives the co-simulated logic its reset edge while
* every node is still. An edge during a supply ramp made Icarus step back in
* time when ngspice rejected a step.
vpd pd_src 0 pwl(0 0 150n 0 152n {vdd_digital} {t_pd} {vdd_digital} {t_pd + 2n} 0 {t_sleep} 0 {t_sleep + 2n} {vdd_digital})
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
xsource inp inn vin 0 baseband_source vcm={vdd/2}

* macro and bench loop
xdut vdd 0 vdd_digital inp inn fbp fbn outp outn pd clk cal_en gain1 gain0 ready emmloop
xloop outp outn ready fbp fbn pa pa 0 bench_loop vcm={vdd/2}

.option method=gear
.control
save v(ready) i(vsupply) i(vdigital)
tran 5n 28u uic

* active: loop closed, before the power-down
meas tran i_vdd_active avg i(vsupply) from=17u to=18.5u
meas tran i_digital_active avg i(vdigital) from=17u to=18.5u
let active_ma = -(i_vdd_active + i_digital_active) * 1e3

* power-down, after the nodes have settled
meas tran i_vdd_pd avg i(vsupply) from=25u to=28u
meas tran i_digital_pd avg i(vdigital) from=25u to=28u
meas tran i_vdd_early avg i(vsupply) from=22u to=25u
meas tran i_digital_early avg i(vdigital) from=22u to=25u
let pd_cosim_ua = -(i_vdd_pd + i_digital_pd) * 1e6
let pd_vdd_ua = -i_vdd_pd * 1e6
let pd_digital_ua = -i_digital_pd * 1e6
let pd_early_ua = -(i_vdd_early + i_digital_early) * 1e6

echo "active_ma = $&active_ma"
* The row's figure pd_ua is not printed: it must count the sequencer as the
* kit's standard cells, which draw from vdd_digital, and d_cosim draws nothing.
echo "pd_cosim_ua = $&pd_cosim_ua"
echo "pd_vdd_ua = $&pd_vdd_ua"
echo "pd_digital_ua = $&pd_digital_ua"
echo "pd_early_ua = $&pd_early_ua"
.endc
.end
