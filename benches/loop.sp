emmloop loop stability, each loop broken in turn

.include spice/emmloop.spice
.include benches/bench_loop.spice
.include benches/loop_core.spice

.control
set wr_singlescale
set wr_vecnames

* key nodes of each point, for the settling check
set keynodes = "v(xcore.hold_p) v(xcore.hold_n) v(xcore.ost_p) v(xcore.ost_n) v(outp) v(outn) v(xcore.vcm) v(ota_cmfb_in) v(ost_cmfb_in) v(xcore.fba_p) v(xcore.fba_n) v(pa)"

* Each operating point comes from a transient from zero, and Newton, gmin and
* source stepping are skipped, because they fail in CLOSE at every corner and
* in SAMPLE at ss_cold. The supply sources start at their full values, and
* vdd rises behind the soft start of loop_core.spice within about 4 us. With
* every source ramped together instead, vdd_digital stays below the
* threshold of the level shifters' thick-oxide pull-downs for the first
* 2.5 us, the pd shifter comes up in whatever state its latch finds, and some
* points crawled for many minutes or stopped on a time step too small at
* xshift.xpd.inb. A step of every supply failed the same way at other
* points. The transient runs 15 us in CLOSE and 80 us in SAMPLE, where the
* hold pair charges from 0 V at 45 mV/us (ss_cold) to 96 mV/us (ff_hot),
* limited by the transconductor's common-mode loop.
* reset restores the defaults, so optran follows every reset. In each state
* one point runs 10 us longer than the others (25 us in CLOSE, 90 us in
* SAMPLE), and the key nodes of the two points are written out: how far they
* moved in those 10 us shows that nothing still moves.

* loop closed through the bench: error amplifier, its common mode, Cartesian loop
alterparam v_ea = 1
reset
optran 0 0 0 200n 15u 0
ac dec 20 10 1g
wrdata ea_voltage.txt v(ota_outp) v(ota_outn) v(outp) v(outn) v(xcore.xea.sump) v(xcore.xea.sumn) v(xcore.hold_p) v(xcore.hold_n)
setplot previous
print $keynodes > point_close_early.txt
alterparam v_ea = 0
alterparam i_ea = 1
reset
optran 0 0 0 200n 15u 0
ac dec 20 10 1g
wrdata ea_current.txt i(vea_p) i(vea_n)
alterparam i_ea = 0

alterparam v_ota_cm = 1
reset
optran 0 0 0 200n 15u 0
ac dec 20 10 1g
wrdata ota_cm_voltage.txt v(ota_cmfb_out) v(ota_cmfb_in)
alterparam v_ota_cm = 0
alterparam i_ota_cm = 1
reset
optran 0 0 0 200n 25u 0
ac dec 20 10 1g
wrdata ota_cm_current.txt i(vota_cm)
setplot previous
print $keynodes > point_close_late.txt
alterparam i_ota_cm = 0

alterparam v_cartesian = 1
reset
optran 0 0 0 200n 15u 0
ac dec 20 10 1g
wrdata cartesian_0.txt v(pa) v(fb_in)
alterparam step0 = 1
reset
optran 0 0 0 200n 15u 0
ac dec 20 10 1g
wrdata cartesian_1.txt v(pa) v(fb_in)
alterparam step0 = 0
alterparam step1 = 1
reset
optran 0 0 0 200n 15u 0
ac dec 20 10 1g
wrdata cartesian_2.txt v(pa) v(fb_in)
alterparam step0 = 1
reset
optran 0 0 0 200n 15u 0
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
optran 0 0 0 200n 80u 0
ac dec 20 10 1g
wrdata sample_voltage.txt v(sense_p) v(sense_n) v(outp) v(outn) v(ost_cmfb_out) v(ost_cmfb_in)
setplot previous
print $keynodes > point_sample_early.txt
alterparam v_sample = 0
alterparam v_ost_cm = 0
alterparam i_sample = 1
alterparam i_ost_cm = 1
reset
optran 0 0 0 200n 90u 0
ac dec 20 10 1g
wrdata sample_current.txt i(vsample_p) i(vsample_n) i(vost_cm)
setplot previous
print $keynodes > point_sample_late.txt
alterparam i_sample = 0
alterparam i_ost_cm = 0

.endc
.end
