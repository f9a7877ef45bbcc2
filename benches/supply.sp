emmloop supply current, active and in power-down

.include spice/emmloop.spice
.include spice/emmloop_cells.spice
.include build/sequencer/sequencer_cells.spice
.include benches/bench_loop.spice

.param t_pd = 1.5u

* Two macros run side by side on supplies of their own. xdut wakes up with
* the co-simulated sequencer and gives the active current in CLOSE. xsleep has
* the sequencer as synthesized kit cells and stays powered down from its
* power-up, clock running, for the power-down current. The kit cells are not
* clocked through a wake-up, because the kit's transistor model returns NaN
* at some of their switching points and the run stops on a time step too small.

* supplies from zero: vdd_digital in 50 ns, then vdd in 1 us from 200 ns
* The run starts from zero (uic), because the powered-down operating point,
* with most nodes floating, does not converge at ss_cold.
vsupply vdd 0 pwl(0 0 200n 0 1.2u {vdd})
vdigital vdd_digital 0 pwl(0 0 50n {vdd_digital})
vsleep vdd_sleep 0 pwl(0 0 200n 0 1.2u {vdd})
vsleep_digital vdd_digital_sleep 0 pwl(0 0 50n {vdd_digital})

* active macro's pins
* cal_en and pd rise as clean edges after vdd_digital has settled and before
* vdd ramps, which gives the co-simulated logic its reset edge while every
* node is still. An edge during a supply ramp made Icarus step back in time
* when ngspice rejected a step.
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

* sleeping macro's pins: pd high from the start, as the ports require while
* the supplies ramp
vpd_sleep pd_sleep_src 0 pwl(0 0 50n {vdd_digital})
rpd_sleep pd_sleep_src pd_sleep 50
vcal_sleep cal_sleep_src 0 pwl(0 0 50n {vdd_digital})
rcal_sleep cal_sleep_src cal_sleep 50
vgain_sleep gain_sleep_src 0 0
rgain1_sleep gain_sleep_src gain1_sleep 50
rgain0_sleep gain_sleep_src gain0_sleep 50
xclock_sleep clk_sleep 0 clock_source level={vdd_digital} delay=1.3u
cready_sleep ready_sleep 0 50f

* baseband inputs at their zero code
vzero vin 0 0
xsource inp inn vin 0 baseband_source vcm={vdd/2}
xsource_sleep inp_sleep inn_sleep vin 0 baseband_source vcm={vdd/2}

* macros and bench loops
xdut vdd 0 vdd_digital inp inn fbp fbn outp outn pd clk cal_en gain1 gain0 ready emmloop
xloop outp outn ready fbp fbn pa pa 0 bench_loop vcm={vdd/2}
xsleep vdd_sleep 0 vdd_digital_sleep inp_sleep inn_sleep fbp_sleep fbn_sleep outp_sleep outn_sleep
+ pd_sleep clk_sleep cal_sleep gain1_sleep gain0_sleep ready_sleep emmloop_cells
xloop_sleep outp_sleep outn_sleep ready_sleep fbp_sleep fbn_sleep pa_sleep pa_sleep 0 bench_loop
+ vcm={vdd/2}

.option method=gear
.control
save v(ready) v(ready_sleep) v(xsleep.cfsh) v(xsleep.clk_seq) v(xsleep.vdd_seq)
+ i(vsupply) i(vdigital) i(vsleep) i(vsleep_digital)
tran 5n 18.5u uic

* active: loop closed
meas tran i_vdd_active avg i(vsupply) from=17u to=18.5u
meas tran i_digital_active avg i(vdigital) from=17u to=18.5u
meas tran ready_active min v(ready) from=17u to=18.5u
let active_ma = -(i_vdd_active + i_digital_active) * 1e3

* power-down, over the last 3 us and the 3 us before
meas tran i_vdd_pd avg i(vsleep) from=15.5u to=18.5u
meas tran i_digital_pd avg i(vsleep_digital) from=15.5u to=18.5u
meas tran i_vdd_early avg i(vsleep) from=12.5u to=15.5u
meas tran i_digital_early avg i(vsleep_digital) from=12.5u to=15.5u
let pd_ua = -(i_vdd_pd + i_digital_pd) * 1e6
let pd_vdd_ua = -i_vdd_pd * 1e6
let pd_digital_ua = -i_digital_pd * 1e6
let pd_early_ua = -(i_vdd_early + i_digital_early) * 1e6

* sleeping macro's controls: ready low, Cf shorted, sequencer clock held,
* sequencer supply off
meas tran ready_sleep_max max v(ready_sleep) from=12.5u to=18.5u
meas tran cfsh_sleep_min min v(xsleep.cfsh) from=12.5u to=18.5u
meas tran clock_sleep_min min v(xsleep.clk_seq) from=12.5u to=18.5u
meas tran rail_sleep_max max v(xsleep.vdd_seq) from=12.5u to=18.5u

echo "active_ma = $&active_ma"
echo "pd_ua = $&pd_ua"
echo "pd_vdd_ua = $&pd_vdd_ua"
echo "pd_digital_ua = $&pd_digital_ua"
echo "pd_early_ua = $&pd_early_ua"
.endc
.end
