ea auxiliary ratio, open-loop gain and unity-gain frequency

* bias and reference
* The ib sink and the 10 kOhm reference stand for the bias block's outputs.
Vdd vdd 0 {vdd}
Rib_main ib_main 0 {(vdd-0.85)/10u}
Rib_aux ib_aux 0 {(vdd-0.85)/10u}
Rvcm_top vdd vcm 20k
Rvcm_bot vcm 0 20k
Cvcm vcm 0 10p

* main and auxiliary drive
* The baseband input comes through the 1 kOhm of the baseband source, and the auxiliary
* inputs through the same from the hold pair's level. Each copy has its break pairs joined,
* Cf out and shorted as in SAMPLE, and the feedback inputs at rest on the reference.
Vin_p in_src_p vcm dc 0 ac 0.5
Vin_n in_src_n vcm dc 0 ac 0.5 180
Rin_src_p in_src_p in_p 1k
Rin_src_n in_src_n in_n 1k
Vaux_p aux_src_p vcm dc 0 ac 0.5
Vaux_n aux_src_n vcm dc 0 ac 0.5 180
Raux_src_p aux_src_p aux_p 1k
Raux_src_n aux_src_n aux_n 1k
Xmain vdd 0 in_p in_n vcm vcm outp_main outn_main outp_main outn_main vcm vcm vcm ib_main 0 vdd
+ 0 vdd vdd 0 cmfb_main cmfb_main ea
Xaux vdd 0 vcm vcm vcm vcm outp_aux outn_aux outp_aux outn_aux aux_p aux_n vcm ib_aux 0 vdd
+ 0 vdd vdd 0 cmfb_aux cmfb_aux ea
Cload_main_p outp_main 0 2.3p
Cload_main_n outn_main 0 2.3p
Cload_aux_p outp_aux 0 2.3p
Cload_aux_n outn_aux 0 2.3p

.control
ac dec 20 1 1g

* OTA gain from the summing nodes
let out_main = v(outp_main) - v(outn_main)
let sum_main = v(xmain.sump) - v(xmain.sumn)
let ota_gain = out_main/sum_main
let ota_gain_db = db(ota_gain)
meas ac a0_db find ota_gain_db at=10
meas ac ugb when ota_gain_db=0
let ugb_mhz = ugb/1e6
echo "ugb_mhz = $&ugb_mhz"

* auxiliary over main transconductance
* The OTA output current is gm_main*v_sum + gm_aux*v_aux in both copies, so the ratio
* follows from the two outputs and summing-node voltages whatever the loop gain.
let out_aux = v(outp_aux) - v(outn_aux)
let sum_aux = v(xaux.sump) - v(xaux.sumn)
let drive_aux = v(aux_p) - v(aux_n)
let ratio = mag((out_aux/ota_gain - sum_aux)/drive_aux)
meas ac aux_ratio find ratio at=10
.endc
.end
