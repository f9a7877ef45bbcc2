* hold switch with dummies, precharge and short

* The PMOS devices on the hold nodes sit in an n-well tied to vcm, not vdd.
* Their drain junctions then see at most the hold range in either direction,
* and their gate-induced drain leakage, which grows with the drain-to-well
* voltage, stays within the hold-node leakage that the drift budget allows.

.subckt hold_switch vdd vss ap an hp hn vcm samp_h samp_hb pre_h pre_hb pd_h pd_hb

* dummy drive
* Each dummy gate follows its main gate through two inverters, so that the main
* device is off before its dummy turns on; long l stretches the delay to a few ns.
XMDN1N dlyn samp_hb vss vss sg13_hv_nmos w=0.6u l=2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMDN1P dlyn samp_hb vdd vdd sg13_hv_pmos w=1.2u l=2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMDN2N dumhb dlyn vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMDN2P dumhb dlyn vdd vdd sg13_hv_pmos w=1.2u l=0.45u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMDP1N dlyp samp_h vss vss sg13_hv_nmos w=0.6u l=2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMDP1P dlyp samp_h vdd vdd sg13_hv_pmos w=1.2u l=2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMDP2N dumh dlyp vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMDP2P dumh dlyp vdd vdd sg13_hv_pmos w=1.2u l=0.45u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* positive side transmission gate
XMSPN ap samp_h hp vss sg13_hv_nmos w=0.8u l=0.45u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; small for little channel charge
XMSPP ap samp_hb hp vcm sg13_hv_pmos w=1.6u l=0.45u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; twice the NMOS for equal on-resistance at vcm
XMUPN hp dumhb hp vss sg13_hv_nmos w=0.4u l=0.45u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; half-size dummy
XMUPP hp dumh hp vcm sg13_hv_pmos w=0.8u l=0.45u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; half-size dummy

* negative side transmission gate
XMSNN an samp_h hn vss sg13_hv_nmos w=0.8u l=0.45u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; matches XMSPN
XMSNP an samp_hb hn vcm sg13_hv_pmos w=1.6u l=0.45u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; matches XMSPP
XMUNN hn dumhb hn vss sg13_hv_nmos w=0.4u l=0.45u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; half-size dummy
XMUNP hn dumh hn vcm sg13_hv_pmos w=0.8u l=0.45u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; half-size dummy

* precharge to vcm
XMPP hp pre_h vcm vss sg13_hv_nmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; about 0.5 kOhm against the 10 kOhm reference
XMPN hn pre_h vcm vss sg13_hv_nmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; matches XMPP

* hold pair short in power-down
XMZ hp pd_h hn vss sg13_hv_nmos w=0.8u l=0.45u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

.ends hold_switch
