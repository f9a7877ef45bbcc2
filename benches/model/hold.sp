hold switch and capacitor characterisation for the behavioural model

Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Vlow low 0 0

* sampling switch closed, outer node driven, hold node held
Vsw_a sw_a vcm dc 0 ac 1
Vsw_h sw_h vcm 0
Xsw vdd 0 sw_a vcm sw_h vcm vcm vdd low low vdd low vdd hold_switch

* precharge closed, hold node driven
Vpre_h pre_h vcm dc 0 ac 1
Xpre vdd 0 vcm vcm pre_h vcm vcm low vdd vdd low low vdd hold_switch

* power-down short, one hold node driven, the other held
Vshort_p short_p vcm dc 0 ac 1
Vshort_n short_n vcm 0
Xshort vdd 0 vcm vcm short_p short_n vcm low vdd low vdd vdd low hold_switch

* hold capacitor with the open switch on it, one node driven
Vcap_p cap_p vcm dc 0 ac 1
Xcap_switch vdd 0 vcm vcm cap_p cap_n vcm low vdd low vdd low vdd hold_switch
Xcap cap_p cap_n 0 hold_cap
Vcap_n cap_n vcm 0

.control
* 10 Hz and 1 MHz
ac dec 1 10 1e6

let r_switch = real(1/i(vsw_h))
let r_precharge = real(-1/i(vpre_h))
let r_short = real(1/i(vshort_n))
let c_hold = -imag(i(vcap_p))/(2*pi*frequency)
let r_switch = r_switch[0]
let r_precharge = r_precharge[0]
let r_short = r_short[0]
let c_hold = c_hold[5]
echo "r_switch = $&r_switch"
echo "r_precharge = $&r_precharge"
echo "r_short = $&r_short"
echo "c_hold = $&c_hold"
.endc
.end
