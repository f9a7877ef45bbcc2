emmloop active supply current

.include spice/emmloop.spice
.include benches/bench_loop.spice

.param t_pd = 2u
.csparam vth = {vdd_digital / 2}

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
xsource inp inn vin 0 baseband_source vcm={vdd/2}

* macro and bench loop
xdut vdd 0 vdd_digital inp inn fbp fbn outp outn pd clk cal_en gain1 gain0 ready emmloop
xloop outp outn ready fbp fbn pa pa 0 bench_loop vcm={vdd/2}

.option method=gear
.control
save v(ready) i(vsupply) i(vdigital)

* stop 2.6 us after ready, once the window below is taken
tran 5n 19u uic

* ready, then both supplies over 1.5 us of CLOSE
let ready_margin = v(ready) - vth
meas tran t_ready when ready_margin=0 rise=1
meas tran ready_min min v(ready) from=17.5u to=19u
meas tran i_vdd avg i(vsupply) from=17.5u to=19u
meas tran i_digital avg i(vdigital) from=17.5u to=19u
let window_start_us = 17.5
let t_ready_us = t_ready * 1e6
let vdd_ma = i_vdd * 1e3
let digital_ma = i_digital * 1e3
echo "t_ready_us = $&t_ready_us"
echo "window_start_us = $&window_start_us"
echo "ready_min_v = $&ready_min"
echo "vdd_ma = $&vdd_ma"
echo "digital_ma = $&digital_ma"
.endc
.end
