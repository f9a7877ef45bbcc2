bias start-up for the behavioural model

* The transient starts from zero (uic) with pd_h held high, so every current
* starts at zero, as in the bias block's own bench. The loads stand for the
* error amplifier's, the transconductor's and the feedback amplifier's mirrors.
.param trelease = 1u
.csparam trelease = {trelease}

Vvdd vdd 0 {vdd}
Vpd pd_src 0 pwl(0 {vdd} {trelease} {vdd} {trelease + 2n} 0)
Rpd pd_src pd_h 1k
Epdb pdb_src 0 vdd pd_src 1
Rpdb pdb_src pd_hb 1k

X1 vdd 0 pd_h pd_hb vcm ib_ota ib_ost ib_fbamp ok bias
Vm vdd load 0
XL1 ib_ota ib_ota load vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XL2 ib_ost ib_ost vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XL3 ib_fbamp ib_fbamp vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
C1 vcm 0 40p

.option method=gear reltol=1e-4
.control
save i(Vm)
tran 5n 12u uic

* error amplifier's current within 1% of its final value
let ib = i(Vm)
meas tran final avg ib from=10u to=12u
let deviation = abs(ib / final - 1)
meas tran settled when deviation=0.01 cross=LAST
let bias_start_us = (settled - trelease) * 1e6
let bias_final_ua = final * 1e6
echo "bias_start_us = $&bias_start_us"
echo "bias_final_ua = $&bias_final_ua"
.endc
.end
