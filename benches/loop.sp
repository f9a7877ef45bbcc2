emmloop loop stability, each loop broken in turn

.include spice/emmloop.spice
.include benches/bench_loop.spice

* state: 1 for CLOSE (Cf in, loop through the bench), 0 for SAMPLE
.param closed = 1
.param step0 = 0
.param step1 = 0

* probe levels, all zero but the one under measurement
.param v_ea = 0 i_ea = 0
.param v_sample = 0 i_sample = 0
.param v_ota_cm = 0 i_ota_cm = 0
.param v_ost_cm = 0 i_ost_cm = 0
.param v_cartesian = 0

* supplies
vsupply vdd 0 {vdd}
vdigital vdd_digital 0 {vdd_digital}

* sequencer outputs as static logic levels
* In CLOSE the precharge stays on, so that the hold pair sits at vcm through
* its own switch, as after a calibration with no offset. No state of the
* sequence pairs the two (HOLD has the precharge off), but a floating hold
* pair has no operating point. Its capacitors make it an AC ground either way:
* the bench prints hold_coupling, the largest ratio of the hold pair's
* differential voltage to the OTA's in the error amplifier's run. At the top
* of the sweep, where the capacitors and not the switch set the hold pair's
* impedance, it is the same with the precharge off.
vlogic_pd pd 0 0
vlogic_pre pre 0 {closed * vdd_digital}
vlogic_samp samp 0 {(1 - closed) * vdd_digital}
vlogic_osten osten 0 {(1 - closed) * vdd_digital}
vlogic_cfsh cfsh 0 {(1 - closed) * vdd_digital}
vlogic_cfon cfon 0 {closed * vdd_digital}
vlogic_g0 g0 0 {step0 * vdd_digital}
vlogic_g1 g1 0 {step1 * vdd_digital}
vready ready 0 {closed * vdd_digital}

* level shifters
xshift vdd vdd_digital 0 pd pre samp osten cfsh cfon g0 g1 bias_ok_h
+ pd_h pd_hb pre_h pre_hb samp_h samp_hb osten_h osten_hb cfsh_h cfsh_hb cfon_h cfon_hb
+ g0_h g0_hb g1_h g1_hb bias_ok level_shift

* baseband input at its zero code
vzero vin 0 0
xsource inp inn vin 0 baseband_source vcm={vdd/2}

* analog core with its loops open at the probes
xcore vdd 0 inp inn fbp fbn outp outn
+ pd_h pd_hb pre_h pre_hb samp_h samp_hb osten_h osten_hb cfsh_h cfsh_hb cfon_h cfon_hb
+ g0_h g0_hb g1_h g1_hb bias_ok_h
+ ota_outp ota_outn sense_p sense_n ota_cmfb_out ota_cmfb_in ost_cmfb_out ost_cmfb_in emmloop_core
xloop outp outn ready fbp fbn pa fb_in 0 bench_loop vcm={vdd/2}

* error amplifier loop, at the OTA outputs (differential)
vea_p outp ota_outp dc 0 ac {v_ea / 2}
vea_n outn ota_outn dc 0 ac {-v_ea / 2}
iea_p 0 ota_outp dc 0 ac {i_ea}
iea_n 0 ota_outn dc 0 ac {-i_ea}

* offset-sampling loop, at the transconductor inputs (differential)
vsample_p sense_p outp dc 0 ac {v_sample / 2}
vsample_n sense_n outn dc 0 ac {-v_sample / 2}
isample_p 0 outp dc 0 ac {i_sample}
isample_n 0 outn dc 0 ac {-i_sample}

* common-mode loops
vota_cm ota_cmfb_in ota_cmfb_out dc 0 ac {v_ota_cm}
iota_cm 0 ota_cmfb_out dc 0 ac {i_ota_cm}
vost_cm ost_cmfb_in ost_cmfb_out dc 0 ac {v_ost_cm}
iost_cm 0 ost_cmfb_out dc 0 ac {i_ost_cm}

* Cartesian loop, at the demodulator input, which draws no current
vcartesian fb_in pa dc 0 ac {v_cartesian}

* Gear integration: with the trapezoidal rule, the first CLOSE point of a
* core whose Cartesian loop had turned positive was still running at the rails
* after 17 minutes at tt; with Gear it took 17 s. The points of the negative
* loop moved by less than 10 uV at tt, and its Cartesian and sampling margins
* by less than 0.01 degree at ff_hot.
* keepopinfo keeps each ac run's operating point as a plot of its own, so
* that two points of the same state taken 10 us apart can be compared.
.option method=gear keepopinfo

.control
set wr_singlescale
set wr_vecnames

* key nodes of each point, for the settling check
set keynodes = "v(xcore.hold_p) v(xcore.hold_n) v(xcore.ost_p) v(xcore.ost_n) v(outp) v(outn) v(xcore.vcm) v(ota_cmfb_in) v(ost_cmfb_in) v(xcore.fba_p) v(xcore.fba_n) v(pa)"

* Each operating point comes from a transient from zero with the supplies
* ramped in 5 us, and Newton, gmin and source stepping are skipped. Those fail
* in CLOSE at every corner and in SAMPLE at ss_cold, and without the ramp the
* transient itself can stop on a time step too small. The transient runs
* 15 us in CLOSE and 250 us in SAMPLE, where the hold pair charges from 0 V at
* about 13 mV/us, limited by the transconductor's common-mode loop. reset
* restores the defaults, so optran follows every reset. In each state one
* point runs 10 us longer than the others (25 us in CLOSE, 260 us in SAMPLE),
* and the key nodes of the two points are written out: how far they moved in
* those 10 us shows that nothing still moves. The earlier check ran a
* transient from a point of its own, which needed optran steps of 50 ns
* (with 200 ns it stopped at its first time point at ff_hot), and at ss_cold
* that SAMPLE check alone took 8.5 minutes.

* loop closed through the bench: error amplifier, its common mode, Cartesian loop
alterparam v_ea = 1
reset
optran 0 0 0 200n 15u 5u
ac dec 20 10 1g
wrdata ea_voltage.txt v(ota_outp) v(ota_outn) v(outp) v(outn) v(xcore.xea.sump) v(xcore.xea.sumn) v(xcore.hold_p) v(xcore.hold_n)
setplot previous
print $keynodes > point_close_15us.txt
alterparam v_ea = 0
alterparam i_ea = 1
reset
optran 0 0 0 200n 15u 5u
ac dec 20 10 1g
wrdata ea_current.txt i(vea_p) i(vea_n)
alterparam i_ea = 0

alterparam v_ota_cm = 1
reset
optran 0 0 0 200n 15u 5u
ac dec 20 10 1g
wrdata ota_cm_voltage.txt v(ota_cmfb_out) v(ota_cmfb_in)
alterparam v_ota_cm = 0
alterparam i_ota_cm = 1
reset
optran 0 0 0 200n 25u 5u
ac dec 20 10 1g
wrdata ota_cm_current.txt i(vota_cm)
setplot previous
print $keynodes > point_close_25us.txt
alterparam i_ota_cm = 0

alterparam v_cartesian = 1
reset
optran 0 0 0 200n 15u 5u
ac dec 20 10 1g
wrdata cartesian_0.txt v(pa) v(fb_in)
alterparam step0 = 1
reset
optran 0 0 0 200n 15u 5u
ac dec 20 10 1g
wrdata cartesian_1.txt v(pa) v(fb_in)
alterparam step0 = 0
alterparam step1 = 1
reset
optran 0 0 0 200n 15u 5u
ac dec 20 10 1g
wrdata cartesian_2.txt v(pa) v(fb_in)
alterparam step0 = 1
reset
optran 0 0 0 200n 15u 5u
ac dec 20 10 1g
wrdata cartesian_3.txt v(pa) v(fb_in)
alterparam step0 = 0
alterparam step1 = 0
alterparam v_cartesian = 0

* sampling: the offset loop and the transconductor's common mode, injected
* together, which saves two of the long SAMPLE points. The circuit is
* symmetric, so neither loop returns much of the other's signal. Against
* separate runs, the joint ones gave sample_pm_deg within 0.05 degree, and
* ost_cm_pm_deg 1.0 degree lower at ff_hot (88.1 against 89.2 degrees) and
* 1.9 degrees lower at ss_cold (87.7 against 89.6).
alterparam closed = 0
alterparam v_sample = 1
alterparam v_ost_cm = 1
reset
optran 0 0 0 200n 250u 5u
ac dec 20 10 1g
wrdata sample_voltage.txt v(sense_p) v(sense_n) v(outp) v(outn) v(ost_cmfb_out) v(ost_cmfb_in)
setplot previous
print $keynodes > point_sample_250us.txt
alterparam v_sample = 0
alterparam v_ost_cm = 0
alterparam i_sample = 1
alterparam i_ost_cm = 1
reset
optran 0 0 0 200n 260u 5u
ac dec 20 10 1g
wrdata sample_current.txt i(vsample_p) i(vsample_n) i(vost_cm)
setplot previous
print $keynodes > point_sample_260us.txt
alterparam i_sample = 0
alterparam i_ost_cm = 0

.endc
.end
