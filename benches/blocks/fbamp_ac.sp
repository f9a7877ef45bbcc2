feedback amplifier, gain steps and loop phase margins

* Both loops are broken with a large L / large C pair at a gate: the differential loop between
* the tap select output and the input pair, the common-mode loop between the sense midpoint and
* the CMFB pair. The inductor closes each loop at DC, the capacitor injects at AC, and the loop
* gain is minus the return over the injection.
* The node sets near the operating point are needed because Newton does not find it from
* zero at ss_cold with an ideal 10 uA sink on ib.

.param vsup = {vdd}
.csparam vsup = {vdd}

.include benches/blocks/fbamp_surround.spice

* differential loop broken at the input pair
.subckt dmrun vdd gp gn rp rn g0=0 g1=0
Xs vdd inp inn outp outn vcm ib pd_h pd_hb g0_h g0_hb g1_h g1_hb surround g0={g0} g1={g1}
Xcore vdd 0 gp gn cms vcm outp outn ib pd_h pd_hb fbamp_core
Xnet vdd 0 inp inn outp outn rp rn cms g0_h g0_hb g1_h g1_hb pd_h pd_hb fbamp_feedback
Lp rp gp 1g
Ln rn gn 1g
Cp gp injp 1
Cn gn injn 1
Vinjp injp 0 dc 0 ac 0.5
Vinjn injn 0 dc 0 ac 0.5 180
.nodeset v(xcore.o1a)={vsup-0.96} v(xcore.o1b)={vsup-0.96} v(xcore.cmc)={vsup-1.28} v(xcore.cmr)={vsup-1.28}
+ v(xcore.nbias)=0.95 v(ib)={vsup-1.0} v(xcore.tail)=0.5 v(xcore.ctail)=0.4 v(outp)={vsup/2} v(outn)={vsup/2}
.ends dmrun

* common-mode loop broken at the CMFB pair
.subckt cmrun vdd gc rc g0=0 g1=0
Xs vdd inp inn outp outn vcm ib pd_h pd_hb g0_h g0_hb g1_h g1_hb surround g0={g0} g1={g1}
Xcore vdd 0 sump sumn gc vcm outp outn ib pd_h pd_hb fbamp_core
Xnet vdd 0 inp inn outp outn sump sumn rc g0_h g0_hb g1_h g1_hb pd_h pd_hb fbamp_feedback
Lc rc gc 1g
Cc gc inj 1
Vinj inj 0 dc 0 ac 1
.nodeset v(xcore.o1a)={vsup-0.96} v(xcore.o1b)={vsup-0.96} v(xcore.cmc)={vsup-1.28} v(xcore.cmr)={vsup-1.28}
+ v(xcore.nbias)=0.95 v(ib)={vsup-1.0} v(xcore.tail)=0.5 v(xcore.ctail)=0.4 v(outp)={vsup/2} v(outn)={vsup/2}
.ends cmrun

Vvdd vdd 0 {vsup}
Vdd_gain vdd vdd_g 0
Xg0 vdd_g i0p i0n o0p o0n gainrun g0=0 g1=0
Xg1 vdd i1p i1n o1p o1n gainrun g0=1 g1=0
Xg2 vdd i2p i2n o2p o2n gainrun g0=0 g1=1
Xg3 vdd i3p i3n o3p o3n gainrun g0=1 g1=1
Xd0 vdd d0gp d0gn d0rp d0rn dmrun g0=0 g1=0
Xd1 vdd d1gp d1gn d1rp d1rn dmrun g0=1 g1=0
Xd2 vdd d2gp d2gn d2rp d2rn dmrun g0=0 g1=1
Xd3 vdd d3gp d3gn d3rp d3rn dmrun g0=1 g1=1
Xc0 vdd c0g c0r cmrun g0=0 g1=0
Xc1 vdd c1g c1r cmrun g0=1 g1=0
Xc2 vdd c2g c2r cmrun g0=0 g1=1
Xc3 vdd c3g c3r cmrun g0=1 g1=1

.control
op
let supply_ua = i(Vdd_gain) * 1e6
echo "supply_ua = $&supply_ua"
let vocm_mv = ((v(o0p) + v(o0n)) / 2 - vsup / 2) * 1e3
echo "out_cm_error_mv = $&vocm_mv"

ac dec 40 100 1g
let pm_min = 360
foreach k 0 1 2 3
  * gain at 1 kHz, from the pins and from the demodulator sources
  let g = (v(o{$k}p) - v(o{$k}n)) / (v(i{$k}p) - v(i{$k}n))
  let gdb = db(g)
  meas ac gain{$k}_db find gdb at=1k
  let gsrc = db((v(o{$k}p) - v(o{$k}n)) / 1)
  meas ac gain{$k}_source_db find gsrc at=1k
  let step = gain{$k}_db - gain0_db
  echo "step{$k}_db = $&step"

  * differential loop
  let lg = -(v(d{$k}rp) - v(d{$k}rn)) / (v(d{$k}gp) - v(d{$k}gn))
  let lgdb = db(lg)
  let lgph = 180 / pi * cph(lg)
  meas ac f_dm{$k} when lgdb=0 fall=1
  meas ac ph_dm{$k} find lgph at=f_dm{$k}
  let pm = 180 + ph_dm{$k}
  let f_mhz = f_dm{$k} / 1e6
  echo "pm_dm{$k}_deg = $&pm"
  echo "ugb_dm{$k}_mhz = $&f_mhz"
  let pm_min = min(pm_min, pm)

  * common-mode loop
  let lc = -v(c{$k}r) / v(c{$k}g)
  let lcdb = db(lc)
  let lcph = 180 / pi * cph(lc)
  meas ac f_cm{$k} when lcdb=0 fall=1
  meas ac ph_cm{$k} find lcph at=f_cm{$k}
  let pmc = 180 + ph_cm{$k}
  let fc_mhz = f_cm{$k} / 1e6
  echo "pm_cm{$k}_deg = $&pmc"
  echo "ugb_cm{$k}_mhz = $&fc_mhz"
  let pm_min = min(pm_min, pmc)
end
let lg0 = db(-(v(d0rp) - v(d0rn)) / (v(d0gp) - v(d0gn)))
let dc_gain = lg0[0]
echo "loop_gain_dc_db = $&dc_gain"
echo "pm_deg = $&pm_min"
.endc
.end
