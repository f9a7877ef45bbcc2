ea_ota open-loop ac

* test harness
* The resistor sink on ib and the divider on vcm stand in for the bias block in this block bench only.
* Each output carries the modulator (2 pF), the next stage and wiring (0.3 pF), and Rf (2 MOhm into
* the summing node, an AC ground while Cf is out).
* A 1 GH inductor from each output to the opposite input sets the DC point and opens the loop above 1 Hz.
.subckt harness vdd vss main=0 aux=0 cm=0
Rib ib vss {(vdd-0.85)/10u}
Rvcm_top vdd vcm 20k
Rvcm_bot vcm vss 20k
Cvcm vcm vss 10p
Vsupply vdd vdd_ota 0
Xota vdd_ota vss inp inn outp outn auxp auxn vcm ib vss vdd vcmfb vcmfb ea_ota
Cmod_p outp vss 2p
Cmod_n outn vss 2p
Cnext_p outp vss 0.3p
Cnext_n outn vss 0.3p
Rf_p outp vcm 2.02meg
Rf_n outn vcm 2.02meg
Lservo_p outp inn 1g
Lservo_n outn inp 1g
Vdrive_p drive_p vss dc 0 ac {main*0.5}
Vdrive_n drive_n vss dc 0 ac {main*0.5} 180
Cdrive_p drive_p inp 1
Cdrive_n drive_n inn 1
Vaux aux_diff vss dc 0 ac {aux}
Eaux_p auxp vcm aux_diff vss 0.5
Eaux_n auxn vcm aux_diff vss -0.5
Iinject_p vss outp dc 0 ac {cm}
Iinject_n vss outn dc 0 ac {cm}
.ends harness

* supply and four copies
* The copies are driven at the main inputs, at the auxiliary inputs, and with a common-mode current
* into the outputs twice, the second time with the common-mode control node held by 1 F. The held
* copy gives the output impedance without the common-mode loop, so T = Zopen/Zclosed - 1.
Vdd vdd 0 {vdd}
Xmain vdd 0 harness main=1
Xaux vdd 0 harness aux=1
Xcm vdd 0 harness cm=1
Xcm_open vdd 0 harness cm=1
Chold xcm_open.vcmfb 0 1

.control
op
let current_ua = v.xmain.vsupply#branch*1e6
echo "current_ua = $&current_ua"
let offset_mv = 1000*(v(xmain.inn) - v(xmain.inp))
let output_cm_mv = 1000*((v(xmain.outp) + v(xmain.outn))/2 - v(xmain.vcm))
echo "offset_mv = $&offset_mv"
echo "output_cm_mv = $&output_cm_mv"

ac dec 40 1 2g

* differential gain and margin
let gain = v(xmain.outp) - v(xmain.outn)
let gain_db = db(gain)
let gain_ph = 180/pi*cph(gain)
meas ac a0_db find gain_db at=10
meas ac ugb when gain_db=0
meas ac ph_ugb find gain_ph when gain_db=0
let ugb_mhz = ugb/1e6
let pm_deg = 180 + ph_ugb
echo "a0_db = $&a0_db"
echo "ugb_mhz = $&ugb_mhz"
echo "pm_deg = $&pm_deg"

* auxiliary to main ratio
let aux_gain = v(xaux.outp) - v(xaux.outn)
let ratio = mag(aux_gain)/mag(gain)
meas ac aux_ratio find ratio at=10
echo "aux_ratio = $&aux_ratio"

* common-mode loop
let z_closed = (v(xcm.outp) + v(xcm.outn))/2
let z_open = (v(xcm_open.outp) + v(xcm_open.outn))/2
let loop = z_open/z_closed - 1
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac cm_ugb when loop_db=0
meas ac cm_ph find loop_ph when loop_db=0
let cmfb_pm_deg = 180 + cm_ph
let cmfb_ugb_mhz = cm_ugb/1e6
echo "cmfb_ugb_mhz = $&cmfb_ugb_mhz"
echo "cmfb_pm_deg = $&cmfb_pm_deg"

* auxiliary pair range
* The DC servo holds the outputs near balance, so the main inputs carry -1/30 of the auxiliary drive.
dc v.xaux.vaux -0.3 0.3 0.01
let offset = v(xaux.inn) - v(xaux.inp)
meas dc off_minus find offset at=-0.3
meas dc off_zero find offset at=0
meas dc off_plus find offset at=0.3
meas dc off_small find offset at=0.01
let slope_zero = (off_small - off_zero)/0.01
let ratio_plus = (off_plus - off_zero)/0.3
let ratio_minus = (off_zero - off_minus)/0.3
let aux_ratio_dc = slope_zero
let aux_range_pct = 100*max(abs(ratio_plus/slope_zero - 1), abs(ratio_minus/slope_zero - 1))
echo "aux_ratio_dc = $&aux_ratio_dc"
echo "aux_range_pct = $&aux_range_pct"
.endc
.end
