ost characterisation for the behavioural model

.include benches/model/bias_harness.spice
.include benches/model/ost_harness.spice

* one transconductor, outputs held at vcm by the sources at out_p and out_n
.subckt stage vdd out_p out_n vcm in_ac=0 enable=1
Xb vdd ib ost_bias
Ven_h en_h 0 {enable*vdd}
Ven_hb en_hb 0 {(1-enable)*vdd}
Vip inp vcm dc 0 ac {in_ac/2}
Vin inn vcm dc 0 ac {in_ac/2} 180
X1 vdd 0 inp inn out_p out_n vcm ib en_h en_hb ncm ncm ost
.ends stage

Vdd vdd 0 {vdd}
R1 vdd vcm 20k
R2 vcm 0 20k
C1 vcm 0 2p
Vref ref 0 {vdd/2}

* transconductance, outputs held
Xgm vdd gm_p gm_n vcm stage in_ac=1
Vgm_p gm_p ref 0
Vgm_n gm_n ref 0

* output conductance and capacitance, outputs driven, enabled and parked
Xout vdd out_p out_n vcm stage
Vout_p out_p ref dc 0 ac 0.5
Vout_n out_n ref dc 0 ac 0.5 180
Xpark vdd park_p park_n vcm stage enable=0
Vpark_p park_p ref dc 0 ac 0.5
Vpark_n park_n ref dc 0 ac 0.5 180

.control
* 10 Hz and 1 MHz
ac dec 1 10 1e6

* Gm, differential short-circuit current over the input
let gm_all = real(i(vgm_p) - i(vgm_n))/(v(xgm.inp) - v(xgm.inn))
let gm_ost = gm_all[0]
echo "gm_ost = $&gm_ost"

* per-side output conductance and capacitance
let y_out = -(i(vout_p) - i(vout_n))/(v(out_p) - v(out_n))
let gout_ost = real(y_out[0])
let c_ost = imag(y_out[5])/(2*pi*1e6)
echo "gout_ost = $&gout_ost"
echo "c_ost = $&c_ost"

* parked output resistance to vcm
let y_park = -(i(vpark_p) - i(vpark_n))/(v(park_p) - v(park_n))
let r_park_ost = 1/real(y_park[0])
echo "r_park_ost = $&r_park_ost"
.endc
.end
