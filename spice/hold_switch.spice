* hold switch with dummies, precharge and short

* Every device on a hold node is NMOS. A pmos drain there leaks 0.2 to 0.6 pA at
* ff_hot (gate-induced and n-well junction leakage), past the 0.3 pA a hold node may
* take, so the switch is an nmos with its nmos dummy and pre_hb, pd_hb stay unused.
* The gate at vdd still leaves 0.3 V of overdrive at vcm + 0.15 V, ss, 3.0 V, -40 C.

.subckt hold_switch vdd vss ap an hp hn vcm samp_h samp_hb pre_h pre_hb pd_h pd_hb

* dummy drive
* Delay the dummy gate by two inverters so that the main gate is off before its
* dummy turns on; long l stretches the delay to a few ns.
XMD1N dly samp_hb vss vss sg13_hv_nmos w=0.6u l=2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMD1P dly samp_hb vdd vdd sg13_hv_pmos w=1.2u l=2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMD2N dumhb dly vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMD2P dumhb dly vdd vdd sg13_hv_pmos w=1.2u l=0.45u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* positive side switch
* small and short for little channel charge; minimum diffusion on the hold side
XMSP ap samp_h hp vss sg13_hv_nmos w=0.8u l=0.45u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* half-size dummy, source and drain on the hold node
XMUP hp dumhb hp vss sg13_hv_nmos w=0.4u l=0.45u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

* negative side switch
XMSN an samp_h hn vss sg13_hv_nmos w=0.8u l=0.45u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMUN hn dumhb hn vss sg13_hv_nmos w=0.4u l=0.45u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

* precharge to vcm
* about 0.5 kOhm against the 10 kOhm reference; four fingers put the hold node on the inner diffusions
XMPP hp pre_h vcm vss sg13_hv_nmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMPN hn pre_h vcm vss sg13_hv_nmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* hold pair short in power-down
XMZ hp pd_h hn vss sg13_hv_nmos w=0.8u l=0.45u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

.ends hold_switch
