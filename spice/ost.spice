* offset-sampling transconductor

* Gm is the differential short-circuit output current i(outp) - i(outn), both
* counted out of the pins, over v(inp) - v(inn); with C on each output this gives
* d(v(outp) - v(outn))/dt = Gm (v(inp) - v(inn)) / C. Gm = 2 / (Rdeg + 2/gm), about 4 uS.

.subckt ost vdd vss inp inn outp outn vcm ib en_h en_hb ncm cmfb_in
* The common-mode loop leaves through ncm and returns through cmfb_in, which
* the level above joins, so that a bench can break it there.

* current reference from ib
* long l to match the loads' current density
XMIB ib ib vdd vdd sg13_hv_pmos w=80u l=24u ng=4 as=21.2p ad=15.2p ps=122.12u pd=81.52u
* 1 uA into the nmos reference; it stays on while parked because its gate line settles slowly
XMPR nbias ib vdd vdd sg13_hv_pmos w=8u l=24u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* unit w=3u l=30u for 1 uA
* Every copy of nbias is drawn from fingers of the unit's width, because a
* 1.5u finger carries 9% less current per width than a 6u one.
XMNR nbias nbias vss vss sg13_hv_nmos w=3u l=30u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* cascode gate bias
XMCS vbpc nbias vss vss sg13_hv_nmos w=3u l=30u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* weak diode puts the load drains about 0.7 V below vdd
XMCD vbpc vbpc vdd vdd sg13_hv_pmos w=2u l=36u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Cut the loads while parked by pulling the cascode gates to vdd; the bias node
* itself stays settled, so the block restarts within 0.1 us.
XMCG vbpc en_hb vcg vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCX vcg en_h vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output loads
* 3.5 uA each, large area because load mismatch refers to the input divided by Gm
XMLP lp ib vdd vdd sg13_hv_pmos w=28u l=24u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMLN ln ib vdd vdd sg13_hv_pmos w=28u l=24u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMKP outp vcg lp vdd sg13_hv_pmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMKN outn vcg ln vdd sg13_hv_pmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* degenerated input pair
* inp drives outn, so a positive input raises v(outp) - v(outn)
* wide for low vgs, area for 0.8 mV offset
XMIP xn inp sp vss sg13_hv_nmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMIN xp inn sn vss sg13_hv_nmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* 2 x 237 kOhm between the sources sets Gm
XRDP1 sp dp1 vss rppd w=0.5u l=185u
XRDP2 dp1 dmid vss rppd w=0.5u l=185u
XRDN1 sn dn1 vss rppd w=0.5u l=185u
XRDN2 dn1 dmid vss rppd w=0.5u l=185u

* tails
* Tail mismatch reaches the output in full, so both parts are long.
* The trims carry 1.5 of the 3.5 uA, which gives the common-mode loop a time
* constant near 3 us into the hold pair and a range of +-1.5 uA.
* fixed 2 uA each, two units
XMTP sp nbias vss vss sg13_hv_nmos w=6u l=30u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMTN sn nbias vss vss sg13_hv_nmos w=6u l=30u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
* trim 1.5 uA each, three fingers of XMD2, short l for a small gate load on cmfb_in
XMRP sp cmfb_in vss vss sg13_hv_nmos w=9u l=12u ng=3 as=2.16p ad=2.16p ps=13.44u pd=13.44u
XMRN sn cmfb_in vss vss sg13_hv_nmos w=9u l=12u ng=3 as=2.16p ad=2.16p ps=13.44u pd=13.44u

* output steering
* While parked the pair keeps running into vdd instead of being cut at the tail:
* a cut tail lets the source nodes float up, and recharging them at enable
* leaves the load current alone on the outputs, a 50 mV common-mode kick on the hold pair.
XMSOP xp en_h outp vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSON xn en_h outn vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDOP xp en_hb vdd vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDON xn en_hb vdd vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* common-mode sense pairs
* low gm/Id keeps each pair linear over the output swing
XMCAP cd outp csa vss sg13_hv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMCAR vdd vcm csa vss sg13_hv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMCBP cd outn csb vss sg13_hv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMCBR vdd vcm csb vss sg13_hv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 1 uA each, one unit
* The sense loop keeps running while parked, with the outputs at vcm, so the trims
* hold their balanced value and the outputs do not jump at enable.
XMCTA csa nbias vss vss sg13_hv_nmos w=3u l=30u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMCTB csb nbias vss vss sg13_hv_nmos w=3u l=30u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* common-mode correction to the tail trims
* cd carries 1 uA, and ncm half of it
XMD1 cd cd vdd vdd sg13_hv_pmos w=2u l=4u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMD1M ncm cd vdd vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 0.5 uA sets 1.5 uA per trim
XMD2 ncm ncm vss vss sg13_hv_nmos w=3u l=12u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* output compensation
* 2 pF per side keeps the common-mode loop stable with the hold switch open
XCOP outp vss cap_cmim w=36.5u l=36.5u
XCON outn vss cap_cmim w=36.5u l=36.5u

* output parking at vcm
XMPKP outp en_hb vcm vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPKPP outp en_h vcm vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPKN outn en_hb vcm vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPKNP outn en_h vcm vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends ost
