bias start-up from zero current, at release of pd and after a slow supply ramp

* Zero current is enforced in both runs by the start state: the transient starts with uic from
* all nodes at 0 V, in the first run with pd_h held high for 2 us (the power-down clamps keep
* every current at zero) and in the second with vdd itself at 0 V.

.param vfinal = {vdd}
.param trelease = 2u
.param tramp = 100u
.csparam vfinal = {vdd}
.csparam trelease = {trelease}
.csparam tramp = {tramp}

* supplies, one a run
Vvdd1 vdd1 0 {vfinal}
Vvdd2 vdd2 0 pwl(0 0 {tramp} {vfinal})

* power-down pins as driven by the level shifter, 1 kOhm source
Vpd pd_src 0 pwl(0 {vfinal} {trelease} {vfinal} {trelease + 2n} 0)
Rpd1 pd_src pd_h1 1k
Epdb pdb_src 0 vdd1 pd_src 1
Rpdb1 pdb_src pd_hb1 1k
Rpd2 0 pd_h2 1k
Rpdb2 vdd2 pd_hb2 1k

* run 1: pd released with vdd up
X1 vdd1 0 pd_h1 pd_hb1 vcm1 ib1_ota ib1_ost ib1_fbamp ok1 bias
Vm1 vdd1 l1 0
XL1 ib1_ota ib1_ota l1 vdd1 sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XL2 ib1_ost ib1_ost vdd1 vdd1 sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XL3 ib1_fbamp ib1_fbamp vdd1 vdd1 sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
C1 vcm1 0 40p

* run 2: vdd ramps with pd low
X2 vdd2 0 pd_h2 pd_hb2 vcm2 ib2_ota ib2_ost ib2_fbamp ok2 bias
Vm2 vdd2 l2 0
XL4 ib2_ota ib2_ota l2 l2 sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XL5 ib2_ost ib2_ost vdd2 vdd2 sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XL6 ib2_fbamp ib2_fbamp vdd2 vdd2 sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
C2 vcm2 0 40p

* run 3: hold pair precharged to vdd, joined to vcm at release through the hold switch's
* precharge devices; ib_ota pin swept; 1 uA step on vcm
Vvdd3 vdd3 0 {vfinal}
X3 vdd3 0 pd_h1 pd_hb1 vcm3 ib3_ota ib3_ost ib3_fbamp ok3 bias
Vpin ib3_ota 0 pwl(0 1.5 20u 1.5 110u 2.6)
XL7 ib3_ost ib3_ost vdd3 vdd3 sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XL8 ib3_fbamp ib3_fbamp vdd3 vdd3 sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS1 holdp pd_hb1 vcm3 0 sg13_hv_nmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XS2 holdn pd_hb1 vcm3 0 sg13_hv_nmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
Iout 0 vcm3 pwl(0 0 112u 0 112.01u 1u 114u 1u 114.01u 0)
C3 holdp 0 20p
C4 holdn 0 20p
.ic v(holdp)={vfinal} v(holdn)={vfinal}

.option method=gear reltol=1e-4
.control
save i(Vm1) i(Vm2) v(vcm1) v(vcm2) v(ok1) v(ok2) i(Vvdd1) i(Vpin) v(vcm3)
tran 5n 120u uic

* start after release
let ib1 = i(Vm1)
meas tran final1 avg ib1 from=115u to=120u
let dev1 = abs(ib1 / final1 - 1)
meas tran tsettle1 when dev1=0.01 cross=LAST
let start_us = (tsettle1 - trelease) * 1e6
echo "start_us = $&start_us"

* start after the ramp
let ib2 = i(Vm2)
meas tran final2 avg ib2 from=115u to=120u
let dev2 = abs(ib2 / final2 - 1)
meas tran tsettle2 when dev2=0.01 cross=LAST
let ramp_us = max(tsettle2 - tramp, 0) * 1e6
echo "ramp_us = $&ramp_us"

* reference and flag after release, vcm loaded from 0 V
meas tran vcm_final avg v(vcm1) from=115u to=120u
let vdev = abs(v(vcm1) - vcm_final)
meas tran tvcm when vdev=0.01 cross=LAST
let vcm_us = (tvcm - trelease) * 1e6
let vcm_offset_mv = (vcm_final - vfinal / 2) * 1e3
echo "vcm_up_us = $&vcm_us"
echo "vcm_offset_mv = $&vcm_offset_mv"
meas tran tok when v(ok1)=vfinal/2 rise=1
let ok_us = (tok - trelease) * 1e6
echo "ok_us = $&ok_us"
let ib_ua = final1 * 1e6
echo "ib_ua = $&ib_ua"
meas tran vcm3_final avg v(vcm3) from=115u to=120u
let vdev3 = abs(v(vcm3) - vcm3_final)
meas tran tvcm3 when vdev3=0.01 cross=LAST
let vcm_down_us = (tvcm3 - trelease) * 1e6
echo "vcm_down_us = $&vcm_down_us"

* output resistance of the reference buffer
meas tran vstep0 find v(vcm3) at=111.9u
meas tran vstep1 find v(vcm3) at=113.9u
let rout_kohm = (vstep1 - vstep0) / 1e-6 / 1e3
echo "vcm_rout_kohm = $&rout_kohm"

* sink variation over the pin range
meas tran isink_lo find i(Vpin) at=20u
meas tran isink_hi find i(Vpin) at=110u
let sink_change_pct = (isink_hi / isink_lo - 1) * 100
echo "sink_change_pct = $&sink_change_pct"

* supply current of run 1 with its loads, and in power-down
meas tran itotal avg i(Vvdd1) from=115u to=120u
meas tran ipd avg i(Vvdd1) from=1.5u to=1.9u
let supply_ua = -itotal * 1e6
let pd_na = -ipd * 1e9
echo "supply_ua = $&supply_ua"
echo "pd_na = $&pd_na"
.endc
.end
