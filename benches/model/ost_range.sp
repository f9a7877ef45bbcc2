ost tail current and output range for the behavioural model

.include benches/model/bias_harness.spice
.include benches/model/ost_harness.spice

Vdd vdd 0 {vdd}
R1 vdd vcm 20k
R2 vcm 0 20k
C1 vcm 0 2p
Xb vdd ib ost_bias
Ven_h en_h 0 {vdd}
Ven_hb en_hb 0 0

* input overdriven, outputs swept apart around the reference
* The source vsplit sets the differential output, each side half of it.
Vip inp vcm 0.25
Vin inn vcm -0.25
Vsplit split 0 0
Eout_p out_p_ref 0 vol = {vdd/2} + v(split)/2
Eout_n out_n_ref 0 vol = {vdd/2} - v(split)/2
Vout_p out_p out_p_ref 0
Vout_n out_n out_n_ref 0
X1 vdd 0 inp inn out_p out_n vcm ib en_h en_hb ncm ncm ost

.control
* tail current with the outputs together, and the bias block's current into ib
op
let bias_ost_ua = i(v.xb.vib) * 1e6
echo "bias_ost_ua = $&bias_ost_ua"
let isat_ost = abs(i(vout_p) - i(vout_n))
let half = isat_ost/2
echo "isat_ost = $&isat_ost"
set half_value = "$&half"

* range: the differential output at which the current falls to half
dc vsplit 0 2.5 0.02
let current = abs(i(vout_p) - i(vout_n))
meas dc vlim_ost when current=$half_value fall=1
.endc
.end
