* ea_network: error amplifier resistors and integrating capacitors

.subckt ea_network vdd vss inp inn fbp fbn sump sumn outp outn cfon_h cfon_hb cfsh_h cfsh_hb

* input resistors Rin, 40 kOhm per side in four 10 kOhm segments
XRin_p1 inp rin_p1 vss rppd w=1u l=38.7u
XRin_p2 rin_p1 rin_p2 vss rppd w=1u l=38.7u
XRin_p3 rin_p2 rin_p3 vss rppd w=1u l=38.7u
XRin_p4 rin_p3 sumn vss rppd w=1u l=38.7u
XRin_n1 inn rin_n1 vss rppd w=1u l=38.7u
XRin_n2 rin_n1 rin_n2 vss rppd w=1u l=38.7u
XRin_n3 rin_n2 rin_n3 vss rppd w=1u l=38.7u
XRin_n4 rin_n3 sump vss rppd w=1u l=38.7u

* feedback resistors Rfb, segments equal to Rin's for ratio matching
XRfb_p1 fbp rfb_p1 vss rppd w=1u l=38.7u
XRfb_p2 rfb_p1 rfb_p2 vss rppd w=1u l=38.7u
XRfb_p3 rfb_p2 rfb_p3 vss rppd w=1u l=38.7u
XRfb_p4 rfb_p3 sumn vss rppd w=1u l=38.7u
XRfb_n1 fbn rfb_n1 vss rppd w=1u l=38.7u
XRfb_n2 rfb_n1 rfb_n2 vss rppd w=1u l=38.7u
XRfb_n3 rfb_n2 rfb_n3 vss rppd w=1u l=38.7u
XRfb_n4 rfb_n3 sump vss rppd w=1u l=38.7u

* DC feedback resistors Rf, 2 MOhm per side in ten 200 kOhm segments
XRf_p1 outp rf_p1 vss rppd w=0.5u l=393.5u ; narrow for least area and capacitance
XRf_p2 rf_p1 rf_p2 vss rppd w=0.5u l=393.5u
XRf_p3 rf_p2 rf_p3 vss rppd w=0.5u l=393.5u
XRf_p4 rf_p3 rf_p4 vss rppd w=0.5u l=393.5u
XRf_p5 rf_p4 rf_p5 vss rppd w=0.5u l=393.5u
XRf_p6 rf_p5 rf_p6 vss rppd w=0.5u l=393.5u
XRf_p7 rf_p6 rf_p7 vss rppd w=0.5u l=393.5u
XRf_p8 rf_p7 rf_p8 vss rppd w=0.5u l=393.5u
XRf_p9 rf_p8 rf_p9 vss rppd w=0.5u l=393.5u
XRf_p10 rf_p9 sumn vss rppd w=0.5u l=393.5u
XRf_n1 outn rf_n1 vss rppd w=0.5u l=393.5u
XRf_n2 rf_n1 rf_n2 vss rppd w=0.5u l=393.5u
XRf_n3 rf_n2 rf_n3 vss rppd w=0.5u l=393.5u
XRf_n4 rf_n3 rf_n4 vss rppd w=0.5u l=393.5u
XRf_n5 rf_n4 rf_n5 vss rppd w=0.5u l=393.5u
XRf_n6 rf_n5 rf_n6 vss rppd w=0.5u l=393.5u
XRf_n7 rf_n6 rf_n7 vss rppd w=0.5u l=393.5u
XRf_n8 rf_n7 rf_n8 vss rppd w=0.5u l=393.5u
XRf_n9 rf_n8 rf_n9 vss rppd w=0.5u l=393.5u
XRf_n10 rf_n9 sump vss rppd w=0.5u l=393.5u

* integrating capacitors Cf, 20 pF per side
* Put the bottom plate on the output, which is driven, and switch on the summing-node side,
* so that with Cf disconnected the summing node carries only the switch's off capacitance.
XCf_p cf_p outp cap_cmim w=115u l=115u ; 20 pF at 1.5 fF/um2
XCf_n cf_n outn cap_cmim w=115u l=115u ; matches XCf_p

* connect switches, summing node to Cf
XMon_pn sumn cfon_h cf_p vss sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; a few hundred Ohm against 20 pF
XMon_pp sumn cfon_hb cf_p vdd sg13_hv_pmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; twice the NMOS for the weaker PMOS
XMon_nn sump cfon_h cf_n vss sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; matches the other side
XMon_np sump cfon_hb cf_n vdd sg13_hv_pmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; twice the NMOS for the weaker PMOS

* discharge switches across Cf
XMsh_pn cf_p cfsh_h outp vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; kOhm range clears 20 pF well within BIAS
XMsh_pp cf_p cfsh_hb outp vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; twice the NMOS for the weaker PMOS
XMsh_nn cf_n cfsh_h outn vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches the other side
XMsh_np cf_n cfsh_hb outn vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; twice the NMOS for the weaker PMOS

.ends ea_network
