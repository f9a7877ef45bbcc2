ost transconductance with the outputs held at vcm

* The ib sink and vcm divider stand in for the bias block in this bench only.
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

Vdd vdd 0 {vdd}
Ven_h en_h 0 {vdd}
Ven_hb en_hb 0 0
Xv vcm vdd 0 vcmdiv
Xb ib 0 vdd ibsink
Vip inp vcm dc 0
Vin inn vcm dc 0
Vop outp vcm dc 0
Von outn vcm dc 0
X1 vdd 0 inp inn outp outn vcm ib en_h en_hb ncm ncm ost

.option method=gear reltol=1e-4
.control
* output current with the inputs balanced
op
let base = i(vop) - i(von)
set baseval = "$&base"

* Gm from a 10 mV differential input
alter vip dc=0.005
alter vin dc=-0.005
op
let gm = (i(vop) - i(von) - $baseval)/0.01
let gm_us = gm*1e6
echo "gm_us = $&gm_us"
.endc
.end
