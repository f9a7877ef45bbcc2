* bias generator and common-mode reference

.subckt bias vdd vss pd_h pd_hb vcm ib_ota ib_ost ib_fbamp bias_ok_h

* beta multiplier core, 5 uA a branch
XMP1 ng pg vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; long l for line rejection
XMP2 pg pg vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; long l for line rejection
XMN1 ng ng vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit device
XMN2 pg ng ns vss sg13_hv_nmos w=16u l=2u ng=4 as=3.64p ad=3.64p ps=21.82u pd=21.82u ; K = 4
XRS ns vss vss rppd w=1u l=85u ; sets the core current

* power-down clamps of the core
XMSP pg pd_hb vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch
XMSN ng pd_h vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch

* current comparator at 70 % of the final current
* XMX is a half-size copy of XMN2 with a larger degeneration, so the copy of the core current
* overtakes it only above 70 % of the operating point; at any lower current c stays low.
XMPC c pg vdd vdd sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; half of a core branch
XMX c ng nx vss sg13_hv_nmos w=8u l=2u ng=2 as=2.12p ad=2.12p ps=13.06u pd=13.06u ; half of XMN2
XRX nx vss vss rppd w=1u l=204u ; 2.4 x XRS puts the trip at 70 %
XMCN c pd_h vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds c low in power-down

* start-up and bias_ok_h
* k = NOR(c, pd_h) drives the start device until the comparator trips, then the start-up
* draws nothing; both inputs sit at a rail once the bias runs.
XMK1 k1 c vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NOR series pmos
XMK2 k pd_h k1 vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NOR series pmos
XMK3 k c vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; NOR pull-down
XMK4 k pd_h vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; NOR pull-down
XMST pg k ng vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; start device, injects from pg into ng
XMB1 cb c vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; inverter
XMB2 cb c vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; inverter
XMB3 bias_ok_h cb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the level shifter
XMB4 bias_ok_h cb vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the level shifter

* cascode reference for the sinks
* The resistor lifts the cascode gate nc about 0.4 V above the mirror gate nb, so the mirror
* devices see the same drain voltage here and in the sinks.
XMPR nc pg vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 5 uA copy
XRC nc nb vss rppd w=0.5u l=156u ; 80 kOhm, 0.4 V at 5 uA
XMNC nb nc nm vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; cascode
XMNR nm nb vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; mirror reference
XMRN nc pd_h vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch
XMRB nb pd_h vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch

* sinks, 10 uA each
XMO1C ib_ota nc no1 vss sg13_hv_nmos w=16u l=1u ng=2 as=4.24p ad=4.24p ps=25.06u pd=25.06u ; cascode, twice XMNC
XMO1 no1 nb vss vss sg13_hv_nmos w=8u l=2u ng=2 as=2.12p ad=2.12p ps=13.06u pd=13.06u ; twice XMNR
XMO2C ib_ost nc no2 vss sg13_hv_nmos w=16u l=1u ng=2 as=4.24p ad=4.24p ps=25.06u pd=25.06u ; cascode, twice XMNC
XMO2 no2 nb vss vss sg13_hv_nmos w=8u l=2u ng=2 as=2.12p ad=2.12p ps=13.06u pd=13.06u ; twice XMNR
XMO3C ib_fbamp nc no3 vss sg13_hv_nmos w=16u l=1u ng=2 as=4.24p ad=4.24p ps=25.06u pd=25.06u ; cascode, twice XMNC
XMO3 no3 nb vss vss sg13_hv_nmos w=8u l=2u ng=2 as=2.12p ad=2.12p ps=13.06u pd=13.06u ; twice XMNR

* reference divider, cut in power-down
XMDT dt pd_h vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; switch
XRD1 dt mid vss rppd w=0.5u l=486u ; 250 kOhm
XRD2 mid db vss rppd w=0.5u l=486u ; 250 kOhm
XMDB db pd_hb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch

* class-AB follower
* The replica pair sits on the divider tap with equal currents in and out, and the output pair,
* twice its size, copies its gate voltages; a large step on vcm turns one output device hard on.
XMPT gn pg vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 5 uA into the replica
XMND gn gn mid vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; replica, wide for headroom under gn
XMPD gp gp mid mid sg13_hv_pmos w=20u l=1u ng=2 as=5.3p ad=5.3p ps=31.06u pd=31.06u ; replica, bulk at source for headroom above gp
XMNB gp nb vss vss sg13_hv_nmos w=3.85u l=2u ng=1 as=1.309p ad=1.309p ps=8.38u pd=8.38u ; 4 % narrow to balance XMPT, which sees less drain voltage
XMNO vdd gn vcm vss sg13_hv_nmos w=20u l=1u ng=2 as=5.3p ad=5.3p ps=31.06u pd=31.06u ; twice the replica
XMPO vss gp vcm vcm sg13_hv_pmos w=40u l=1u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u ; twice the replica
XMGN gn pd_h vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch
XMGP gp pd_h vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch
.ends bias
