emmloop feedback amplifier margins and gain steps under its load

* The amplifier drives the error amplifier's Rfb into the summing nodes, with
* the error amplifier as in SAMPLE (Cf out and shorted), where the feedback
* amplifier carries the demodulator's offset into the null. Its differential loop is broken at the input
* pair and its common-mode loop at the CMFB pair, each by a zero-valued series
* source and a shunt current source (voltage and current injection), so every
* run shares one closed-loop operating point. The Cartesian loop stays open,
* so fbp and fbn carry the demodulator's level.

.include spice/fbamp.spice

.param step = 0
.param v_dm = 0 i_dm = 0 v_cm = 0 i_cm = 0

* supplies
vsupply vdd 0 {vdd}
vdigital vdd_digital 0 {vdd_digital}

* static logic with Cf out, at the gain step
* The hold pair is not in this bench, so the hold switch stays open and the
* auxiliary inputs sit at vcm.
vlogic_pd pd 0 0
vlogic_pre pre 0 0
vlogic_samp samp 0 0
vlogic_osten osten 0 0
vlogic_cfsh cfsh 0 {vdd_digital}
vlogic_cfon cfon 0 0
vlogic_g0 g0 0 {(step - 2 * floor(step / 2)) * vdd_digital}
vlogic_g1 g1 0 {floor(step / 2) * vdd_digital}
xshift vdd vdd_digital 0 pd pre samp osten cfsh cfon g0 g1 bias_ok_h
+ pd_h pd_hb pre_h pre_hb samp_h samp_hb osten_h osten_hb cfsh_h cfsh_hb cfon_h cfon_hb
+ g0_h g0_hb g1_h g1_hb bias_ok level_shift

* bias, with the transconductor's branch on a diode as in the macro
xbias vdd 0 pd_h pd_hb vcm ib_ota ib_ost ib_fbamp bias_ok_h bias
xost_load ib_ost ib_ost vdd vdd sg13_hv_pmos w=80u l=24u ng=4 as=21.2p ad=15.2p ps=122.12u pd=81.52u

* demodulator with its 5 mV offset, through 1 kOhm per side
vdemod_p demod_p 0 dc {vdd / 2 + 2.5m} ac {gain_run / 2}
vdemod_n demod_n 0 dc {vdd / 2 - 2.5m} ac {gain_run / 2} 180
rdemod_p demod_p fbp 1k
rdemod_n demod_n fbn 1k
.param gain_run = 0

* feedback amplifier, both loops broken at a gate
xcore vdd 0 gate_p gate_n gate_cm vcm fba_p fba_n ib_fbamp pd_h pd_hb fbamp_core
xnetwork vdd 0 fbp fbn fba_p fba_n ret_p ret_n ret_cm g0_h g0_hb g1_h g1_hb pd_h pd_hb fbamp_feedback
vbreak_p gate_p ret_p dc 0 ac {v_dm / 2}
vbreak_n gate_n ret_n dc 0 ac {-v_dm / 2}
ibreak_p 0 ret_p dc 0 ac {i_dm}
ibreak_n 0 ret_n dc 0 ac {-i_dm}
vbreak_cm gate_cm ret_cm dc 0 ac {v_cm}
ibreak_cm 0 ret_cm dc 0 ac {i_cm}

* error amplifier in CLOSE, outputs crossed into its feedback inputs
vzero_p base_p 0 {vdd / 2 + 1m}
vzero_n base_n 0 {vdd / 2 - 1m}
rbase_p base_p inp 1k
rbase_n base_n inn 1k
xea vdd 0 inp inn fba_n fba_p outp outn outp outn vcm vcm vcm ib_ota pd_h pd_hb
+ cfon_h cfon_hb cfsh_h cfsh_hb ota_cm ota_cm ea
cmod_p outp 0 2p
cmod_n outn 0 2p

* operating point from a transient
* Newton fails here from the all-off start (its first iterate is NaN at
* -40 C), and gmin and source stepping restart from that same point, so all
* three are skipped. Every point comes from a transient with the supplies
* ramped in 3 us, then 3 us to settle, in steps of at most 10 ns. At ss_cold
* that point equals the one after a 5 us ramp and 15 us to settle within
* 1 nV, in 45 s instead of 126 s; a 2 us ramp and 2 us to settle left
* 0.7 mV. With Cf in, Rf and Cf would need 300 us, about 12 minutes a point
* at ss_cold. reset restores the defaults, so optran follows every reset.
* Steps of 20 to 50 ns stopped at the first time point at some steps, on a
* level-shifter node. The 5 us check below shows that the point it leaves
* does not move.
.option method=gear gminsteps=0 srcsteps=0
.control
let pm_min = 360
let gain_ref = 0
let settle_max = 0
foreach k 0 1 2 3
  alterparam step = $k

  * operating point against the state that a transient from it settles to
  reset
  optran 1 0 0 10n 6u 3u
  tran 10n 5u
  let last = length(time) - 1
  let moved = unitvec(7) * 1e3
  let moved[0] = v(fba_p)[last] - v(fba_p)[0]
  let moved[1] = v(fba_n)[last] - v(fba_n)[0]
  let moved[2] = v(outp)[last] - v(outp)[0]
  let moved[3] = v(outn)[last] - v(outn)[0]
  let moved[4] = v(xcore.o1a)[last] - v(xcore.o1a)[0]
  let moved[5] = v(xcore.o1b)[last] - v(xcore.o1b)[0]
  let moved[6] = v(vcm)[last] - v(vcm)[0]
  let settle_mv = vecmax(abs(moved)) * 1e3
  echo "op_settle{$k}_mv = $&settle_mv"
  let settle_max = max(settle_max, settle_mv)

  * closed loop gain from the demodulator
  alterparam gain_run = 1
  reset
  optran 1 0 0 10n 6u 3u
  ac dec 10 100 10k
  let g = db((v(fba_p) - v(fba_n)) / (v(demod_p) - v(demod_n)))
  meas ac gain_db find g at=1k
  if $k = 0
    let gain_ref = gain_db
  end
  let step_db = gain_db - gain_ref
  echo "gain{$k}_db = $&gain_db"
  echo "step{$k}_db = $&step_db"
  alterparam gain_run = 0

  * both loops, voltage injection then current injection
  * The differential and common-mode injections run together, because the
  * circuit is symmetric and neither loop returns the other's signal.
  alterparam v_dm = 1
  alterparam v_cm = 1
  reset
  optran 1 0 0 10n 6u 3u
  ac dec 20 1k 1g
  let ratio_dm = -(v(ret_p) - v(ret_n)) / (v(gate_p) - v(gate_n))
  let ratio_cm = -v(ret_cm) / v(gate_cm)
  set voltage_plot = $curplot
  alterparam v_dm = 0
  alterparam v_cm = 0
  alterparam i_dm = 1
  alterparam i_cm = 1
  reset
  optran 1 0 0 10n 6u 3u
  ac dec 20 1k 1g
  alterparam i_dm = 0
  alterparam i_cm = 0

  * differential loop
  let into_load = -(i(vbreak_p) - i(vbreak_n)) / 2
  let current_ratio = (1 - into_load) / into_load
  let av = {$voltage_plot}.ratio_dm
  let lg = (av * current_ratio - 1) / (av + current_ratio + 2)
  let lg_db = db(lg)
  let lg_ph = 180 / pi * cph(lg)
  meas ac f_dm when lg_db=0 fall=1
  meas ac ph_dm find lg_ph at=f_dm
  let pm_dm = 180 + ph_dm
  let f_dm_mhz = f_dm / 1e6
  let lg_dc = lg_db[0]
  echo "loop_dc{$k}_db = $&lg_dc"
  echo "pm_dm{$k}_deg = $&pm_dm"
  echo "ugb_dm{$k}_mhz = $&f_dm_mhz"
  let pm_min = min(pm_min, pm_dm)

  * common-mode loop
  let into_load = -i(vbreak_cm)
  let current_ratio = (1 - into_load) / into_load
  let av = {$voltage_plot}.ratio_cm
  let lc = (av * current_ratio - 1) / (av + current_ratio + 2)
  let lc_db = db(lc)
  let lc_ph = 180 / pi * cph(lc)
  meas ac f_cm when lc_db=0 fall=1
  meas ac ph_cm find lc_ph at=f_cm
  let pm_cm = 180 + ph_cm
  let f_cm_mhz = f_cm / 1e6
  echo "pm_cm{$k}_deg = $&pm_cm"
  echo "ugb_cm{$k}_mhz = $&f_cm_mhz"
  let pm_min = min(pm_min, pm_cm)
end
echo "pm_deg = $&pm_min"
echo "op_settle_mv = $&settle_max"
.endc
.end
