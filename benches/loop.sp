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
* its own switch, as after a calibration with no offset.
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

.control
set wr_singlescale
set wr_vecnames

* Each operating point comes from a transient from zero with the supplies
* ramped in 5 us, and Newton, gmin and source stepping are skipped. Those fail
* in CLOSE at every corner and in SAMPLE at ss_cold, and without the ramp the
* transient itself can stop on a time step too small. The transient runs
* 15 us in CLOSE and 250 us in SAMPLE, where the hold pair charges from 0 V at
* about 13 mV/us, limited by the transconductor's common-mode loop. reset
* restores the defaults, so optran follows every reset. A short transient
* from each point below shows that nothing still moves.

* loop closed through the bench: error amplifier, its common mode, Cartesian loop
alterparam v_ea = 1
reset
optran 0 0 0 200n 15u 5u
ac dec 20 10 1g
wrdata ea_voltage.txt v(ota_outp) v(ota_outn) v(outp) v(outn) v(xcore.xea.sump) v(xcore.xea.sumn)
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
optran 0 0 0 200n 15u 5u
ac dec 20 10 1g
wrdata ota_cm_current.txt i(vota_cm)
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

* check that the CLOSE point has settled
* The transient's own operating point needs the finer optran step: at ff_hot
* it stops on a time step too small at 200 ns.
reset
optran 0 0 0 50n 15u 5u
tran 100n 10u
wrdata settle_close.txt v(xcore.hold_p) v(xcore.hold_n) v(xcore.ost_p) v(xcore.ost_n) v(outp) v(outn) v(xcore.vcm) v(ota_cmfb_in) v(ost_cmfb_in) v(xcore.fba_p) v(xcore.fba_n) v(pa)

* sampling: offset loop and the transconductor's common mode
alterparam closed = 0
alterparam v_sample = 1
reset
optran 0 0 0 200n 250u 5u
ac dec 20 10 1g
wrdata sample_voltage.txt v(sense_p) v(sense_n) v(outp) v(outn)
alterparam v_sample = 0
alterparam i_sample = 1
reset
optran 0 0 0 200n 250u 5u
ac dec 20 10 1g
wrdata sample_current.txt i(vsample_p) i(vsample_n)
alterparam i_sample = 0

alterparam v_ost_cm = 1
reset
optran 0 0 0 200n 250u 5u
ac dec 20 10 1g
wrdata ost_cm_voltage.txt v(ost_cmfb_out) v(ost_cmfb_in)
alterparam v_ost_cm = 0
alterparam i_ost_cm = 1
reset
optran 0 0 0 200n 250u 5u
ac dec 20 10 1g
wrdata ost_cm_current.txt i(vost_cm)
alterparam i_ost_cm = 0

* check that the SAMPLE point has settled
reset
optran 0 0 0 50n 250u 5u
tran 100n 10u
wrdata settle_sample.txt v(xcore.hold_p) v(xcore.hold_n) v(xcore.ost_p) v(xcore.ost_n) v(outp) v(outn) v(xcore.vcm) v(ota_cmfb_in) v(ost_cmfb_in) v(xcore.fba_p) v(xcore.fba_n) v(pa)
.endc
.end
