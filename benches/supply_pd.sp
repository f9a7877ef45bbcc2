emmloop power-down current, sequencer as kit cells

.include spice/emmloop.spice
.include spice/emmloop_cells.spice
.include build/sequencer/sequencer_cells.spice
* baseband common mode against the demodulator's vdd/2
.include supply_split.spice

* The macro stays powered down from its power-up with the clock running. The
* kit cells are not clocked through a wake-up, because the kit's transistor
* model returns NaN at some of their switching points and the run stops on a
* time step too small.

* supplies from zero: vdd_digital in 50 ns, then vdd in 1 us from 200 ns
* The run starts from zero (uic), because the powered-down operating point,
* with most nodes floating, does not converge at ss_cold.
vsupply vdd 0 pwl(0 0 200n 0 1.2u {vdd})
vdigital vdd_digital 0 pwl(0 0 50n {vdd_digital})

* logic pins through 1 kOhm, pd high from the start as the ports require
vpd pd_src 0 pwl(0 0 50n {vdd_digital})
rpd pd_src pd 1k
vcal cal_src 0 pwl(0 0 50n {vdd_digital})
rcal cal_src cal_en 1k
vgain1 gain1_src 0 0
rgain1 gain1_src gain1 1k
vgain0 gain0_src 0 0
rgain0 gain0_src gain0 1k
vclk clk_src 0 pulse(0 {vdd_digital} 1.3u 2n 2n 48n 100n)
rclk clk_src clk 1k

* analog pins through 1 kOhm, ramped with vdd so that none rises above it
vinp inp_src 0 pwl(0 0 200n 0 1.2u {vdd / 2 + split})
rinp inp_src inp 1k
vinn inn_src 0 pwl(0 0 200n 0 1.2u {vdd / 2 + split})
rinn inn_src inn 1k
vfbp fbp_src 0 pwl(0 0 200n 0 1.2u {vdd / 2})
rfbp fbp_src fbp 1k
vfbn fbn_src 0 pwl(0 0 200n 0 1.2u {vdd / 2})
rfbn fbn_src fbn 1k

* outputs into the muted modulator's load
cmod_p outp 0 2p
cmod_n outn 0 2p

* The OTA outputs are left free in power-down and settle at the baseband's
* common mode through Rf, with a time constant of about 10 us. A bench switch
* holds them at that level for the first 2 us, as a long sleep leaves them,
* and then lets go, so that both windows below see the settled sleep.
epark park 0 inp_src 0 1
bpark_on park_on 0 v = time < 2u ? 1 : 0
spark_p outp park park_on 0 park_switch
spark_n outn park park_on 0 park_switch
.model park_switch sw(vt=0.5 vh=0 ron=100 roff=1e14)
cready ready 0 50f

xsleep vdd 0 vdd_digital inp inn fbp fbn outp outn pd clk cal_en gain1 gain0 ready emmloop_cells

.option method=gear
.control
save i(vsupply) i(vdigital) i(vinp) i(vinn) i(vfbp) i(vfbn) i(vpd) i(vclk) i(vcal) i(vgain1) i(vgain0)
+ v(ready) v(xsleep.cfsh) v(xsleep.clk_seq) v(xsleep.vdd_seq)
tran 5n 7u uic

* each source over 30 clock periods of sleep, and over the 15 before
* Whole periods let the clock pin's gate charge cancel.
foreach source vsupply vdigital vinp vinn vfbp vfbn vpd vclk vcal vgain1 vgain0
  meas tran late_{$source} avg i({$source}) from=4u to=7u
  meas tran early_{$source} avg i({$source}) from=2.5u to=4u
  let late_ua = late_{$source} * 1e6
  let early_ua = early_{$source} * 1e6
  echo "{$source}_ua = $&late_ua"
  echo "{$source}_early_ua = $&early_ua"
end

* controls: ready low, Cf shorted, sequencer clock held, sequencer supply off
meas tran ready_max max v(ready) from=2.5u to=7u
meas tran cfsh_min min v(xsleep.cfsh) from=2.5u to=7u
meas tran clock_min min v(xsleep.clk_seq) from=2.5u to=7u
meas tran rail_max max v(xsleep.vdd_seq) from=2.5u to=7u
echo "ready_max_v = $&ready_max"
echo "cfsh_min_v = $&cfsh_min"
echo "clock_seq_min_v = $&clock_min"
echo "vdd_seq_max_v = $&rail_max"
.endc
.end
