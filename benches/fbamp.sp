emmloop feedback amplifier margins and gain steps under its load

* The amplifier drives the error amplifier's Rfb into the summing nodes, with
* the error amplifier in CLOSE. Its differential loop is broken at the input
* pair and its common-mode loop at the CMFB pair, each by a large L and C: the
* L closes the loop at DC and the C injects. The gain runs close both breaks.
* The Cartesian loop stays open, so fbp and fbn carry the demodulator's level.

.include spice/fbamp.spice

.param step = 0
.param l_dm = 1n c_dm = 1a l_cm = 1n c_cm = 1a

* supplies
vsupply vdd 0 {vdd}
vdigital vdd_digital 0 {vdd_digital}

* static logic in CLOSE at the gain step
vlogic_pd pd 0 0
vlogic_pre pre 0 0
vlogic_samp samp 0 0
vlogic_osten osten 0 0
vlogic_cfsh cfsh 0 0
vlogic_cfon cfon 0 {vdd_digital}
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

* feedback amplifier, both loops broken
xcore vdd 0 gate_p gate_n gate_cm vcm fba_p fba_n ib_fbamp pd_h pd_hb fbamp_core
xnetwork vdd 0 fbp fbn fba_p fba_n ret_p ret_n ret_cm g0_h g0_hb g1_h g1_hb fbamp_network
lbreak_p ret_p gate_p {l_dm}
lbreak_n ret_n gate_n {l_dm}
cinject_p gate_p inject_p {c_dm}
cinject_n gate_n inject_n {c_dm}
vinject_p inject_p 0 dc 0 ac 0.5
vinject_n inject_n 0 dc 0 ac 0.5 180
lbreak_cm ret_cm gate_cm {l_cm}
cinject_cm gate_cm inject_cm {c_cm}
vinject_cm inject_cm 0 dc 0 ac 1

* error amplifier in CLOSE, outputs crossed into its feedback inputs
vzero_p base_p 0 {vdd / 2 + 1m}
vzero_n base_n 0 {vdd / 2 - 1m}
rbase_p base_p inp 1k
rbase_n base_n inn 1k
xea vdd 0 inp inn fba_n fba_p outp outn outp outn vcm vcm vcm ib_ota pd_h pd_hb
+ cfon_h cfon_hb cfsh_h cfsh_hb ota_cm ota_cm ea
cmod_p outp 0 2p
cmod_n outn 0 2p

.nodeset v(xcore.o1a)={vdd - 0.96} v(xcore.o1b)={vdd - 0.96} 
+ v(xcore.nbias)=0.95 v(xcore.tail)=0.5 v(xcore.ctail)=0.4 v(fba_p)={vdd / 2} v(fba_n)={vdd / 2}

.option method=gear
.control
let pm_min = 360
let gain_ref = 0
let settle_max = 0
foreach k 0 1 2 3
  alterparam step = $k

  * operating point against the state that a transient from it settles to
  * Newton can fail here at ss_cold, and ngspice then takes its point from a
  * transient. The bench trusts it only if it does not move in 5 us.
  reset
  op
  let op_nodes = vector(7)
  let op_nodes[0] = v(fba_p)
  let op_nodes[1] = v(fba_n)
  let op_nodes[2] = v(outp)
  let op_nodes[3] = v(outn)
  let op_nodes[4] = v(xcore.o1a)
  let op_nodes[5] = v(xcore.o1b)
  let op_nodes[6] = v(vcm)
  tran 10n 5u
  let last = length(time) - 1
  let settled = vector(7)
  let settled[0] = v(fba_p)[last]
  let settled[1] = v(fba_n)[last]
  let settled[2] = v(outp)[last]
  let settled[3] = v(outn)[last]
  let settled[4] = v(xcore.o1a)[last]
  let settled[5] = v(xcore.o1b)[last]
  let settled[6] = v(vcm)[last]
  let settle_mv = vecmax(abs(settled - op_nodes)) * 1e3
  echo "op_settle{$k}_mv = $&settle_mv"
  let settle_max = max(settle_max, settle_mv)

  * closed loop gain from the demodulator
  alterparam gain_run = 1
  reset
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

  * differential loop
  alterparam l_dm = 1g
  alterparam c_dm = 1
  reset
  ac dec 20 1k 1g
  let lg = -(v(ret_p) - v(ret_n)) / (v(gate_p) - v(gate_n))
  let lg_db = db(lg)
  let lg_ph = 180 / pi * cph(lg)
  meas ac f_dm when lg_db=0 fall=1
  meas ac ph_dm find lg_ph at=f_dm
  let pm_dm = 180 + ph_dm
  let f_dm_mhz = f_dm / 1e6
  echo "pm_dm{$k}_deg = $&pm_dm"
  echo "ugb_dm{$k}_mhz = $&f_dm_mhz"
  let pm_min = min(pm_min, pm_dm)
  alterparam l_dm = 1n
  alterparam c_dm = 1a

  * common-mode loop
  alterparam l_cm = 1g
  alterparam c_cm = 1
  reset
  ac dec 20 1k 1g
  let lc = -v(ret_cm) / v(gate_cm)
  let lc_db = db(lc)
  let lc_ph = 180 / pi * cph(lc)
  meas ac f_cm when lc_db=0 fall=1
  meas ac ph_cm find lc_ph at=f_cm
  let pm_cm = 180 + ph_cm
  let f_cm_mhz = f_cm / 1e6
  echo "pm_cm{$k}_deg = $&pm_cm"
  echo "ugb_cm{$k}_mhz = $&f_cm_mhz"
  let pm_min = min(pm_min, pm_cm)
  alterparam l_cm = 1n
  alterparam c_cm = 1a
end
echo "pm_deg = $&pm_min"
echo "op_settle_mv = $&settle_max"
.endc
.end
