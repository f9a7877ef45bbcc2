hold switch block bench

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

* complementary drive with kit inverter edges
.subckt drive in x_h x_hb vdd vss
XN1 i1 in vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP1 i1 in vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN2 x_h i1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP2 x_h i1 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN3 x_hb x_h vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP3 x_hb x_h vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends drive

* one sampling channel: ost servoing v(hp) - v(hn) to target, then the switch opens
.subckt channel vdd vss samp_h samp_hb pre_h pre_hb en_h en_hb hp hn vcm target=0
Xv vcm vdd vss vcmdiv
Xb ib vss vdd ibsink
Bp inp vss v = v(vcm) + 5*({target} - v(hp) + v(hn))
Bn inn vss v = v(vcm) - 5*({target} - v(hp) + v(hn))
Xo vdd vss inp inn ap an vcm ib en_h en_hb ncm ncm ost
Xs vdd vss ap an hp hn vcm samp_h samp_hb pre_h pre_hb vss vdd hold_switch
Xc hp hn vss hold_cap
.ends channel

Vdd vdd 0 {vdd}
Vlow low 0 0
Vhigh high 0 {vdd}

* phases: precharge to 1 us, sample 1 us to 8 us, park at 8.1 us
Vsamp samp 0 pwl(0 0 1u 0 1.001u {vdd} 8u {vdd} 8.001u 0)
Vpre pre 0 pwl(0 {vdd} 0.9u {vdd} 0.901u 0)
Ven en 0 pwl(0 {vdd} 8.1u {vdd} 8.101u 0)
Xds samp samp_h samp_hb vdd 0 drive
Xdp pre pre_h pre_hb vdd 0 drive
Xde en en_h en_hb vdd 0 drive

* charge step at three hold voltages
Xch0 vdd 0 samp_h samp_hb pre_h pre_hb en_h en_hb hp0 hn0 vcm0 channel target=0
Xchp vdd 0 samp_h samp_hb pre_h pre_hb en_h en_hb hpp hnp vcmp channel target=0.3
Xchn vdd 0 samp_h samp_hb pre_h pre_hb en_h en_hb hpn hnn vcmn channel target=-0.3

* leakage: switch open, outer nodes at vcm, hold nodes at vcm +- 0.3 V on 0.1 pF
* A twin node with a 1 pA source calibrates the node capacitance.
Xvl vcml vdd 0 vcmdiv
Xsl vdd 0 vcml vcml hpl hnl vcml low high low high low high hold_switch
Cpl hpl 0 0.1p
Cnl hnl 0 0.1p
Xsk vdd 0 vcml vcml hpk hnk vcml low high low high low high hold_switch
Cpk hpk 0 0.1p
Cnk hnk 0 0.1p
Ipk 0 hpk 1p
Ink 0 hnk 1p
.ic v(hpl)={vdd/2+0.3} v(hnl)={vdd/2-0.3} v(hpk)={vdd/2+0.3} v(hnk)={vdd/2-0.3}

* precharge from both rails, starting at 0.1 us
Vpz pz 0 pwl(0 0 0.1u 0 0.101u {vdd})
Xdz pz pz_h pz_hb vdd 0 drive
Xvz vcmz vdd 0 vcmdiv
Xsz vdd 0 vcmz vcmz hpz hnz vcmz low high pz_h pz_hb low high hold_switch
Xcz hpz hnz 0 hold_cap
Xvr vcmr vdd 0 vcmdiv
Xsr vdd 0 vcmr vcmr hpr hnr vcmr low high pz_h pz_hb low high hold_switch
Xcr hpr hnr 0 hold_cap
.ic v(hpz)=0 v(hnz)=0 v(hpr)={vdd} v(hnr)={vdd}

* on-resistance over the hold range: 5 mV across a closed switch
.csparam supply = {vdd}
Vref_on vcmo 0 {vdd / 2}
Vhold holdo 0 {vdd / 2}
Vacross apo holdo dc 5m
Vback anode holdo dc 5m
Xso vdd 0 apo anode holdo holdo vcmo high low low high low high hold_switch

.option method=gear reltol=1e-4
.control
save hp0 hn0 hpp hnp hpn hnn vcm0 vcmp vcmn hpl hnl hpk hnk hpz hnz hpr hnr vcmz vcmr
tran 1n 9u 0 2n

* charge step: after the park minus just before the opening
let dmax = 0
let cmax = 0
foreach side 0 p n
  let vdiff = v(hp$side)-v(hn$side)
  let vcom = (v(hp$side)+v(hn$side))/2
  meas tran before_d find vdiff at=7.99u
  meas tran before_c find vcom at=7.99u
  let ddiff = 1e6*(vdiff - before_d)
  let dcom = 1e3*(vcom - before_c)
  meas tran sd find ddiff at=8.8u
  meas tran sc find dcom at=8.8u
  echo "step_diff_uv_$side = $&sd"
  echo "step_cm_mv_$side = $&sc"
  if abs(sd) > abs(dmax)
    let dmax = sd
  end
  if abs(sc) > abs(cmax)
    let cmax = sc
  end
end
echo "step_diff_uv = $&dmax"
echo "step_cm_mv = $&cmax"

* leakage from the drift between 1 us and 9 us against the 1 pA twin
let dlp = 1e6*(v(hpl) - v(hpl)[0])
let dkp = 1e6*(v(hpk) - v(hpk)[0])
let dln = 1e6*(v(hnl) - v(hnl)[0])
let dkn = 1e6*(v(hnk) - v(hnk)[0])
meas tran lp1 find dlp at=1u
meas tran lp2 find dlp at=9u
meas tran kp1 find dkp at=1u
meas tran kp2 find dkp at=9u
meas tran ln1 find dln at=1u
meas tran ln2 find dln at=9u
meas tran kn1 find dkn at=1u
meas tran kn2 find dkn at=9u
let leakp = (lp2-lp1)/((kp2-kp1)-(lp2-lp1))
let leakn = (ln2-ln1)/((kn2-kn1)-(ln2-ln1))
echo "leak_p_pa = $&leakp"
echo "leak_n_pa = $&leakn"
let leak = max(abs(leakp), abs(leakn))
echo "leak_pa = $&leak"

* precharge: last entry into the 10 mV band around vcm
let final = v(vcmz)[length(v(vcmz))-1]
let ez = abs(v(hpz)-final)
let er = abs(v(hpr)-final)
meas tran tz when ez=0.01 fall=last
meas tran tr when er=0.01 fall=last
let tpre = 1e6*(max(tz, tr) - 0.1e-6)
echo "precharge_us = $&tpre"

* on-resistance from vcm - 0.3 V to vcm + 0.3 V
let low_end = supply / 2 - 0.3
let high_end = supply / 2 + 0.3
save i(Vacross)
dc Vhold $&low_end $&high_end 0.01
let ron = 5e-3 / abs(i(Vacross)) / 1e3
let ron_max = vecmax(ron)
let ron_min = vecmin(ron)
let ron_top = ron[length(ron) - 1]
echo "ron_max_kohm = $&ron_max"
echo "ron_min_kohm = $&ron_min"
echo "ron_top_kohm = $&ron_top"
.endc
.end
