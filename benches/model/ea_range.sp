ea output range and tail current for the behavioural model

.include benches/model/bias_harness.spice
.include benches/model/ea_harness.spice

Vdd vdd 0 {vdd}

* tail current, outputs held and the input pair fully switched
Xsat vdd sat_p sat_n channel in_dc=2
Vsat_p sat_p 0 {vcm_level}
Vsat_n sat_n 0 {vcm_level}

* output range, outputs free and overdriven
Xlow vdd low_p low_n channel in_dc=2
Clow_p low_p 0 2.3p
Clow_n low_n 0 2.3p

.control
op
let isat = abs(i(vsat_p) - i(vsat_n))
let vlim = v(low_n) - v(low_p)
echo "isat = $&isat"
echo "vlim = $&vlim"

* current that the bias block's sink draws from the ib pin
* The sink's drain sits one diode below vdd whatever the input does, so the
* overdriven copy draws what the balanced copies of ea.sp draw.
let bias_ea_ua = i(v.xsat.vib) * 1e6
echo "bias_ea_ua = $&bias_ea_ua"
.endc
.end
