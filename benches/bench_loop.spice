* Cartesian bench loop and baseband source

* The loop outside the macro in baseband terms, for one channel. Node pa
* carries the power amplifier's differential output as a voltage to ground,
* and the demodulator reads fb_in, which a bench joins to pa or breaks from it.
.subckt bench_loop outp outn ready fbp fbn pa fb_in vss params: vcm=1.65 vth=0.6
+ offset_fb=5m full_scale=2

* modulator input load
cmod_p outp vss 2p
cmod_n outn vss 2p

* modulator enable: a 0.5 us ramp that follows ready
* The slew is limited by a tanh, so the operating point stays smooth.
cen enable vss 1p
ben vss enable i = 2u * tanh(100 * ((v(ready) > vth ? 1 : 0) - v(enable)))
ren enable vss 1g

* modulator, gain 4
bmod mod vss v = 4 * v(enable) * (v(outp) - v(outn))

* power amplifier: cubic with its 1 dB point at full scale, flat past the peak
* The cube is written as x times x**2, because ngspice's ** takes the magnitude of
* a negative base and x**3 would expand the negative half-waves.
.param compress = {(1 - 10**(-1/20)) / full_scale**2}
.param peak_in = {1 / sqrt(3 * compress)}
bpa pa_raw vss v = min(max(v(mod), -peak_in), peak_in) * (1 - compress * min(max(v(mod), -peak_in), peak_in)**2)

* lag: 50 ns delay, then a 5 MHz pole
* The delay is a four-section LC line of 50 Ohm, which passes DC in an
* operating point. Driven and ended in its own impedance, its gain of 0.5 is
* made up by bdelay.
rline_in pa_raw line0 50
lline1 line0 line1 0.625u
cline1 line1 vss 250p
lline2 line1 line2 0.625u
cline2 line2 vss 250p
lline3 line2 line3 0.625u
cline3 line3 vss 250p
lline4 line3 line4 0.625u
cline4 line4 vss 250p
rline_out line4 vss 50
bdelay pa_delayed vss v = 2 * v(line4)
rpole pa_delayed pa 31.83
cpole pa vss 1n

* coupler and demodulator, gain 0.5 with its output offset
bfb_p fb_src_p vss v = vcm + 0.25 * v(fb_in) + offset_fb / 2
bfb_n fb_src_n vss v = vcm - 0.25 * v(fb_in) - offset_fb / 2
rfb_p fb_src_p fbp 1k
rfb_n fb_src_n fbn 1k
.ends bench_loop

* Baseband source: differential voltage vin around vcm with its offset,
* through 1 kOhm per side.
.subckt baseband_source inp inn vin vss params: vcm=1.65 offset_in=2m
bsrc_p src_p vss v = vcm + v(vin) / 2 + offset_in / 2
bsrc_n src_n vss v = vcm - v(vin) / 2 - offset_in / 2
rsrc_p src_p inp 1k
rsrc_n src_n inn 1k
.ends baseband_source

* Clock: 10 MHz, 2 ns edges, through 50 Ohm
.subckt clock_source clk vss params: level=1.2 delay=0
vclock clk_src vss pulse(0 {level} {delay} 2n 2n 48n 100n)
rclock clk_src clk 50
.ends clock_source

* Analog core in CLOSE after a calibration, every loop closed, with the
* sequencer's outputs held static and passed through the level shifters.
* With precharge=1 the precharge switch stays on and holds the pair at vcm,
* as after a calibration with no offset.
.subckt closed_core vdd vdd_digital vss inp inn fbp fbn outp outn params: step=0 precharge=0
vlogic_pd pd vss 0
vlogic_pre pre vss {precharge * vdd_digital}
vlogic_samp samp vss 0
vlogic_osten osten vss 0
vlogic_cfsh cfsh vss 0
vlogic_cfon cfon vss {vdd_digital}
vlogic_g0 g0 vss {(step - 2 * floor(step / 2)) * vdd_digital}
vlogic_g1 g1 vss {floor(step / 2) * vdd_digital}
xshift vdd vdd_digital vss pd pre samp osten cfsh cfon g0 g1 bias_ok_h
+ pd_h pd_hb pre_h pre_hb samp_h samp_hb osten_h osten_hb cfsh_h cfsh_hb cfon_h cfon_hb
+ g0_h g0_hb g1_h g1_hb bias_ok level_shift
xcore vdd vss inp inn fbp fbn outp outn
+ pd_h pd_hb pre_h pre_hb samp_h samp_hb osten_h osten_hb cfsh_h cfsh_hb cfon_h cfon_hb
+ g0_h g0_hb g1_h g1_hb bias_ok_h
+ outp outn outp outn ota_cmfb ota_cmfb ost_cmfb ost_cmfb emmloop_core
.ends closed_core
