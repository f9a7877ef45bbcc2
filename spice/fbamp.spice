* feedback amplifier

* two-stage core with CMFB
* The core and the resistor network are separate subcircuits so that a bench can break the
* differential loop at the input pair and the common-mode loop at the CMFB pair.
.subckt fbamp_core vdd vss sump sumn cms vcm outp outn ib pd_h pd_hb

* bias from the 10 uA sink
XMPB ib ib vdd vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; diode at the ib pin
XMPC nbias ib vdd vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 10 uA copy
XMNB nbias nbias vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit of the nmos sources, long l for rout
XMSB ib pd_hb vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch
XMSN nbias pd_h vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch

* first stage
XM5 tail nbias vss vss sg13_hv_nmos w=40u l=2u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u ; 100 uA
XM1 o1a sump tail vss sg13_hv_nmos w=40u l=1u ng=8 as=8.35p ad=8.35p ps=48.34u pd=48.34u ; input pair, l=1u for rout
XM2 o1b sumn tail vss sg13_hv_nmos w=40u l=1u ng=8 as=8.35p ad=8.35p ps=48.34u pd=48.34u ; input pair, l=1u for rout
XM3 o1a cmc vdd vdd sg13_hv_pmos w=10u l=1u ng=2 as=2.65p ad=2.65p ps=16.06u pd=16.06u ; load, 2.5 x XM13
XM4 o1b cmc vdd vdd sg13_hv_pmos w=10u l=1u ng=2 as=2.65p ad=2.65p ps=16.06u pd=16.06u ; load, 2.5 x XM13

* second stage
XM6 outn o1a vdd vdd sg13_hv_pmos w=75u l=0.5u ng=10 as=15.37p ad=15.37p ps=86.6u pd=86.6u ; gm 1.5 mS for the second pole
XM7 outp o1b vdd vdd sg13_hv_pmos w=75u l=0.5u ng=10 as=15.37p ad=15.37p ps=86.6u pd=86.6u ; gm 1.5 mS for the second pole
XM8 outn nbias vss vss sg13_hv_nmos w=60u l=2u ng=8 as=12.53p ad=12.53p ps=70.84u pd=70.84u ; 150 uA, long l for rout
XM9 outp nbias vss vss sg13_hv_nmos w=60u l=2u ng=8 as=12.53p ad=12.53p ps=70.84u pd=70.84u ; 150 uA, long l for rout
XM6S o1a pd_hb vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch
XM7S o1b pd_hb vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch

* miller compensation
XCC1 o1a ccz1 cap_cmim w=40u l=40u ; 2.4 pF, 20 MHz loop crossing
XRZ1 ccz1 outn vss rppd w=1u l=9u ; 2.4 kOhm, zero near the second pole
XCC2 o1b ccz2 cap_cmim w=40u l=40u ; 2.4 pF, 20 MHz loop crossing
XRZ2 ccz2 outp vss rppd w=1u l=9u ; 2.4 kOhm, zero near the second pole

* common-mode feedback on the first-stage loads
XM10 ctail nbias vss vss sg13_hv_nmos w=16u l=2u ng=2 as=4.24p ad=4.24p ps=25.06u pd=25.06u ; 40 uA
XM11 cmc cms ctail vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; sense side
XM12 cmr vcm ctail vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; reference side
XM13 cmc cmc vdd vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; diode, drives the loads
XM14 cmr cmr vdd vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; diode
XM13S cmc pd_hb vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch

* wire estimate
Cw_sump sump vss 5f
Cw_sumn sumn vss 5f
.ends fbamp_core

* strings, tap select and common-mode sense
.subckt fbamp_network vdd vss inp inn outp outn sump sumn cms g0_h g0_hb g1_h g1_hb

* strings, inp to outp and inn to outn
* Taps 3 to 0 set the gain from the pins to 1.1885, 1.1220, 1.0593 and 1. Lengths allow 70 Ohm
* for the two heads of each segment; the short step segments keep each step within about 0.01 dB
* when the head resistance moves by a third. The input segments are shorter by the 140 Ohm of the
* power-down switch at tt, which fbamp_feedback puts in series with each input.
XRP1 inp tp3 vss rppd w=1u l=105.91u ; 27.28 kOhm
XRP2 tp3 tp2 vss rppd w=1u l=3.07u ; 0.859 kOhm
XRP3 tp2 tp1 vss rppd w=1u l=3.08u ; 0.861 kOhm
XRP4 tp1 tp0 vss rppd w=1u l=3.09u ; 0.863 kOhm
XRP5 tp0 outp vss rppd w=1u l=116.5u ; 30 kOhm
XRN1 inn tn3 vss rppd w=1u l=105.91u ; 27.28 kOhm
XRN2 tn3 tn2 vss rppd w=1u l=3.07u ; 0.859 kOhm
XRN3 tn2 tn1 vss rppd w=1u l=3.08u ; 0.861 kOhm
XRN4 tn1 tn0 vss rppd w=1u l=3.09u ; 0.863 kOhm
XRN5 tn0 outn vss rppd w=1u l=116.5u ; 30 kOhm

* tap select, g0 then g1
XMTP0N tp0 g0_hb mp01 vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries only gate charge
XMTP0P tp0 g0_h mp01 vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries only gate charge
XMTP1N tp1 g0_h mp01 vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries only gate charge
XMTP1P tp1 g0_hb mp01 vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries only gate charge
XMTP2N tp2 g0_hb mp23 vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries only gate charge
XMTP2P tp2 g0_h mp23 vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries only gate charge
XMTP3N tp3 g0_h mp23 vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries only gate charge
XMTP3P tp3 g0_hb mp23 vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries only gate charge
XMTPLN mp01 g1_hb sump vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries only gate charge
XMTPLP mp01 g1_h sump vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries only gate charge
XMTPHN mp23 g1_h sump vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries only gate charge
XMTPHP mp23 g1_hb sump vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries only gate charge
XMTN0N tn0 g0_hb mn01 vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries only gate charge
XMTN0P tn0 g0_h mn01 vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries only gate charge
XMTN1N tn1 g0_h mn01 vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries only gate charge
XMTN1P tn1 g0_hb mn01 vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries only gate charge
XMTN2N tn2 g0_hb mn23 vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries only gate charge
XMTN2P tn2 g0_h mn23 vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries only gate charge
XMTN3N tn3 g0_h mn23 vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries only gate charge
XMTN3P tn3 g0_hb mn23 vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries only gate charge
XMTNLN mn01 g1_hb sumn vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries only gate charge
XMTNLP mn01 g1_h sumn vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries only gate charge
XMTNHN mn23 g1_h sumn vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries only gate charge
XMTNHP mn23 g1_hb sumn vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries only gate charge

* output common-mode sense
XRM1 outp cms vss rppd w=0.5u l=389u ; 200 kOhm sense
XRM2 outn cms vss rppd w=0.5u l=389u ; 200 kOhm sense
XCM1 outp cms cap_cmim w=11.5u l=11.5u ; 0.2 pF, sense bypass
XCM2 outn cms cap_cmim w=11.5u l=11.5u ; 0.2 pF, sense bypass
.ends fbamp_network

* network behind its power-down switches
* Each string is opened at its input end in power-down, because it would
* otherwise carry current from the baseband pins through Rin and Rfb to the
* demodulator. The output end needs no switch, because the input switch
* alone opens that path.
.subckt fbamp_feedback vdd vss inp inn outp outn sump sumn cms g0_h g0_hb g1_h g1_hb pd_h pd_hb
Xinp inp sinp vdd vss pd_h pd_hb fbamp_switch
Xinn inn sinn vdd vss pd_h pd_hb fbamp_switch
Xnetwork vdd vss sinp sinn outp outn sump sumn cms g0_h g0_hb g1_h g1_hb fbamp_network
.ends fbamp_feedback

* power-down switch, open while pd_h is high
.subckt fbamp_switch a b vdd vss pd_h pd_hb
XMN a pd_hb b vss sg13_hv_nmos w=20u l=0.45u ng=4 as=4.55p ad=4.55p ps=26.82u pd=26.82u ; about 140 Ohm with XMP at vdd/2, tt
XMP a pd_h b vdd sg13_hv_pmos w=40u l=0.45u ng=8 as=8.35p ad=8.35p ps=48.34u pd=48.34u ; twice XMN for the lower hole mobility
.ends fbamp_switch

* amplifier as placed
.subckt fbamp vdd vss inp inn outp outn vcm ib pd_h pd_hb g0_h g0_hb g1_h g1_hb
Xcore vdd vss sump sumn cms vcm outp outn ib pd_h pd_hb fbamp_core
Xfeedback vdd vss inp inn outp outn sump sumn cms g0_h g0_hb g1_h g1_hb pd_h pd_hb fbamp_feedback
.ends fbamp
