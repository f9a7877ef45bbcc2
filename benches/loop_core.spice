* emmloop with every loop broken at a probe, for the loop benches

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
* vdd reaches the core through two buffered RC sections of 0.7 us, so that
* in the transient from zero behind each operating point the logic and its
* 1.2 V supply are up before vdd rises, as in a wake-up. The sections carry
* no current, so the operating point and the ac runs see vdd exactly.
vsupply vdd_source 0 {vdd}
rsoft_start_1 vdd_source soft_start_1 1k
csoft_start_1 soft_start_1 0 0.7n
esoft_start_1 soft_start_buffer 0 soft_start_1 0 1
rsoft_start_2 soft_start_buffer soft_start_2 1k
csoft_start_2 soft_start_2 0 0.7n
esupply vdd 0 soft_start_2 0 1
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
