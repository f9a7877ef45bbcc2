emmloop wake-up with the hold pair parked at a rail

.include spice/emmloop.spice
.include benches/bench_loop.spice

.param t_pd = 1.5u
* hold_level 0 starts the pair at ground, 1 at vdd
.param hold_level = 0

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

* hold pair drifted to a rail in a long power-down
* A bench switch parks the pair at the rail in the first 1.2 us of the
* power-down and then lets go.
vpark park 0 {hold_level * vdd}
vforce force 0 pwl(0 1 1.2u 1 1.21u 0)
sforce_p xdut.xcore.hold_p park force 0 park_switch
sforce_n xdut.xcore.hold_n park force 0 park_switch
.model park_switch sw(vt=0.5 vh=0 ron=100 roff=1e14)

.option method=gear
.control
save v(ready) v(pa) v(xdut.xcore.hold_p)
tran 5n 18.5u uic
meas tran hold_start find v(xdut.xcore.hold_p) at=1.2u
meas tran pa_end avg v(pa) from=17.5u to=18.5u
let residual_uv = abs(pa_end) / 2 * 1e6
echo "hold_start_v = $&hold_start"
* ready must have risen, or a dead loop would read as no residual
meas tran t_ready when v(ready)=0.6 rise=1
let ready_us = t_ready * 1e6
echo "ready_us = $&ready_us"
echo "residual_uv = $&residual_uv"
.endc
.end
