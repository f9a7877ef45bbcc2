hold switch, hold-node leakage with the switch open

* The switch is open and the transconductor parked, so both outer nodes sit at
* vcm. Bench sources hold each hold node at its level; their currents are the
* leakage. X1 holds hp above vcm and hn below, X2 the other way round.
.param split = 0.3

Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Vlow low 0 0

Vp1 hp1 0 {vdd/2 + split/2}
Vn1 hn1 0 {vdd/2 - split/2}
X1 vdd 0 vcm vcm hp1 hn1 vcm low vdd low vdd low vdd hold_switch

Vp2 hp2 0 {vdd/2 - split/2}
Vn2 hn2 0 {vdd/2 + split/2}
X2 vdd 0 vcm vcm hp2 hn2 vcm low vdd low vdd low vdd hold_switch

* Shrink gmin, which would add about 10 pA across the junctions on each node.
.option gmin=1e-15 abstol=1e-15

.control
op
let p1 = 1e12*i(vp1)
let n1 = 1e12*i(vn1)
let p2 = 1e12*i(vp2)
let n2 = 1e12*i(vn2)
let worst = max(max(abs(p1), abs(n1)), max(abs(p2), abs(n2)))
let sum = max(abs(p1) + abs(n1), abs(p2) + abs(n2))
echo "leak_p_high_pa = $&p1"
echo "leak_n_low_pa = $&n1"
echo "leak_p_low_pa = $&p2"
echo "leak_n_high_pa = $&n2"
echo "leak_pa = $&worst"
echo "leak_sum_pa = $&sum"
.endc
.end
