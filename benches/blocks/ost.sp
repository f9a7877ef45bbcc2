ost block bench

* The ib sinks and vcm dividers below stand in for the bias block in this block bench only.
.subckt ibsink ib vss vdd
Iref vdd nref 10u
XMR nref nref vss vss sg13_hv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMS ib nref vss vss sg13_hv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
.ends ibsink
.subckt vcmdiv vcm vdd vss
R1 vdd vcm 20k
R2 vcm vss 20k
C1 vcm vss 2p
.ends vcmdiv

Vsup sup 0 {vdd}
Von_h enh 0 {vdd}
Von_hb enhb 0 0
Voff_h offh 0 0
Voff_hb offhb 0 {vdd}

* transconductance and output resistance, outputs held at vcm
Vdd1 vdd1 0 {vdd}
Xv1 vcm1 sup 0 vcmdiv
Xb1 ib1 0 sup ibsink
Vip1 inp1 vcm1 dc 0
Vin1 inn1 vcm1 dc 0
Vop1 outp1 vcm1 dc 0
Von1 outn1 vcm1 dc 0
X1 vdd1 0 inp1 inn1 outp1 outn1 vcm1 ib1 enh enhb ncm1 ncm1 ost

* unity feedback for common-mode error, offset and current
Vdd2 vdd2 0 {vdd}
Xv2 vcm2 sup 0 vcmdiv
Xb2 ib2 0 sup ibsink
X2 vdd2 0 outn2 outp2 outp2 outn2 vcm2 ib2 enh enhb ncm2 ncm2 ost

* slew on the hold capacitors
Vdd3 vdd3 0 {vdd}
Xv3 vcm3 sup 0 vcmdiv
Xb3 ib3 0 sup ibsink
Vip3 inp3 vcm3 dc 0 pwl(0 0 1u 0 1.01u 1.2)
Vin3 inn3 vcm3 dc 0 pwl(0 0 1u 0 1.01u -1.2)
X3 vdd3 0 inp3 inn3 outp3 outn3 vcm3 ib3 enh enhb ncm3 ncm3 ost
Xc3 outp3 outn3 0 hold_cap
.ic v(outp3)={vdd/2} v(outn3)={vdd/2}

* common-mode recovery on the hold capacitors, from both outputs at 0 V and at vdd
* The inputs sit at vcm, so only the common-mode loop acts.
Vdd5 vdd5 0 {vdd}
Xv5 vcm5 sup 0 vcmdiv
Xb5 ib5 0 sup ibsink
X5 vdd5 0 vcm5 vcm5 outp5 outn5 vcm5 ib5 enh enhb ncm5 ncm5 ost
Xc5 outp5 outn5 0 hold_cap
.ic v(outp5)=0 v(outn5)=0
Vdd6 vdd6 0 {vdd}
Xv6 vcm6 sup 0 vcmdiv
Xb6 ib6 0 sup ibsink
X6 vdd6 0 vcm6 vcm6 outp6 outn6 vcm6 ib6 enh enhb ncm6 ncm6 ost
Xc6 outp6 outn6 0 hold_cap
.ic v(outp6)={vdd} v(outn6)={vdd}

* parked
Vdd4 vdd4 0 {vdd}
Xv4 vcm4 sup 0 vcmdiv
Xb4 ib4 0 sup ibsink
Vip4 inp4 vcm4 dc 0.25
Vin4 inn4 vcm4 dc -0.25
X4 vdd4 0 inp4 inn4 outp4 outn4 vcm4 ib4 offh offhb ncm4 ncm4 ost

.option method=gear reltol=1e-4
.control
* operating point, outputs held at vcm
op
let ip0 = i(vop1)-i(von1)
let cm_err = 1000*((v(outp2)+v(outn2))/2 - v(vcm2))
let offset = 1000*(v(outp2)-v(outn2))
let current = -1e6*i(vdd2)
let park = 1000*max(abs(v(outp4)-v(vcm4)), abs(v(outn4)-v(vcm4)))
let parked_current = -1e6*i(vdd4)
set base = "$&ip0"
echo "current_ua = $&current"
echo "cm_error_mv = $&cm_err"
echo "offset_mv = $&offset"
echo "park_error_mv = $&park"
echo "parked_current_ua = $&parked_current"

* transconductance from a 10 mV differential input
alter vip1 dc=0.005
alter vin1 dc=-0.005
op
let gm = (i(vop1) - i(von1) - $base)/0.01
set gmval = "$&gm"

* output conductance from a 100 mV differential output
alter vip1 dc=0
alter vin1 dc=0
alter vop1 dc=0.05
alter von1 dc=-0.05
op
let gd = -(i(vop1) - i(von1) - $base)/0.1
let dc_gain = $gmval/gd
let gm_us = $gmval*1e6
echo "gm_us = $&gm_us"
echo "dc_gain = $&dc_gain"

* slew rate between 0.1 V and 0.4 V differential, and the common-mode recovery
* From a rail the trims slew the outputs back into 22 pF at up to 1.5 uA a side,
* and the recovery takes about 30 us at ss_cold.
tran 10n 80u 0 100n
let vd3 = v(outp3) - v(outn3)
meas tran t1 when vd3=0.1 rise=1
meas tran t2 when vd3=0.4 rise=1
let slew = 0.3/(t2-t1)/1e6
echo "slew_v_us = $&slew"

* common-mode error at the end of each recovery against the reference
let cm_low = (v(outp5) + v(outn5)) / 2 - v(vcm5)
let cm_high = (v(outp6) + v(outn6)) / 2 - v(vcm6)
let end_low = cm_low[length(cm_low) - 1]
let end_high = cm_high[length(cm_high) - 1]
let cm_end_low_mv = end_low * 1e3
let cm_end_high_mv = end_high * 1e3
let cm_end_split_mv = abs(end_low - end_high) * 1e3
echo "cm_end_low_mv = $&cm_end_low_mv"
echo "cm_end_high_mv = $&cm_end_high_mv"
echo "cm_end_split_mv = $&cm_end_split_mv"

* time to come within 5 mV of the end level from each rail
let settle_low = abs(cm_low - end_low)
let settle_high = abs(cm_high - end_high)
meas tran recover_low when settle_low=5m fall=last
meas tran recover_high when settle_high=5m fall=last
let recover_low_us = recover_low * 1e6
let recover_high_us = recover_high * 1e6
echo "recover_low_us = $&recover_low_us"
echo "recover_high_us = $&recover_high_us"
.endc
.end
