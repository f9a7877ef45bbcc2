* ea_network: error amplifier resistors and integrating capacitors

.subckt ea_network vdd vss inp inn fbp fbn sump sumn outp outn ib pd_h pd_hb cfon_h cfon_hb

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

* Rf opened at the output end in power-down
* The OTA outputs are parked at vss in power-down, so a closed switch here would let the baseband
* source and the demodulator drive current through Rf into the parked outputs.
XMrf_pn outp pd_hb rf_p0 vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; a few kOhm with XMrf_pp, under 0.3 % of Rf
XMrf_pp outp pd_h rf_p0 vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the NMOS for the weaker PMOS
XMrf_nn outn pd_hb rf_n0 vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches the other side
XMrf_np outn pd_h rf_n0 vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches the other side

* DC feedback resistors Rf, 2 MOhm per side in ten 200 kOhm segments
XRf_p1 rf_p0 rf_p1 vss rppd w=0.5u l=393.5u ; narrow for least area and capacitance
XRf_p2 rf_p1 rf_p2 vss rppd w=0.5u l=393.5u
XRf_p3 rf_p2 rf_p3 vss rppd w=0.5u l=393.5u
XRf_p4 rf_p3 rf_p4 vss rppd w=0.5u l=393.5u
XRf_p5 rf_p4 rf_p5 vss rppd w=0.5u l=393.5u
XRf_p6 rf_p5 rf_p6 vss rppd w=0.5u l=393.5u
XRf_p7 rf_p6 rf_p7 vss rppd w=0.5u l=393.5u
XRf_p8 rf_p7 rf_p8 vss rppd w=0.5u l=393.5u
XRf_p9 rf_p8 rf_p9 vss rppd w=0.5u l=393.5u
XRf_p10 rf_p9 sumn vss rppd w=0.5u l=393.5u
XRf_n1 rf_n0 rf_n1 vss rppd w=0.5u l=393.5u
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
* Both plates are switched. The bottom plate, with the larger parasitic capacitance, faces the output.
XCf_p cf_p cfo_p cap_cmim w=115u l=115u ; 20 pF at 1.5 fF/um2
XCf_n cf_n cfo_n cap_cmim w=115u l=115u ; matches XCf_p

* connect switches, summing node and output to Cf
XMon_pn sumn cfon_h cf_p vss sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; a few hundred Ohm against 20 pF
XMon_pp sumn cfon_hb cf_p vdd sg13_hv_pmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; twice the NMOS for the weaker PMOS
XMon_nn sump cfon_h cf_n vss sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; matches the other side
XMon_np sump cfon_hb cf_n vdd sg13_hv_pmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; twice the NMOS for the weaker PMOS
XMout_pn outp cfon_h cfo_p vss sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; as XMon_pn
XMout_pp outp cfon_hb cfo_p vdd sg13_hv_pmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; as XMon_pp
XMout_nn outn cfon_h cfo_n vss sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; as XMon_pn
XMout_np outn cfon_hb cfo_n vdd sg13_hv_pmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; as XMon_pp

* plate followers, one for each plate
* Until CLOSE each plate follows its own node, the summing node or the output, one Vgs up, so that
* Cf carries the output-to-summing-node voltage while the OTA drives none of it. The four followers
* are matched, each in a well of its own with its bulk at its source for a gain near 1.
XMfol_sp vss sumn fol_sp fol_sp sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; long and wide for matching
XMfol_op vss outp fol_op fol_op sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; matches XMfol_sp
XMfol_sn vss sump fol_sn fol_sn sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; matches XMfol_sp
XMfol_on vss outn fol_on fol_on sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; matches XMfol_sp
XMfs_sp fol_sp fol_bias vdd vdd sg13_hv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; 1.6 units, 16 uA
XMfs_op fol_op fol_bias vdd vdd sg13_hv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; 1.6 units, 16 uA
XMfs_sn fol_sn fol_bias vdd vdd sg13_hv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; 1.6 units, 16 uA
XMfs_on fol_on fol_bias vdd vdd sg13_hv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; 1.6 units, 16 uA

* follower switches, open in CLOSE
* Each opens as cfon_h passes about 1.8 V, because its source sits one Vgs above vcm, and the NMOS
* connect switches close only above vcm plus their threshold, near 2.6 V. The level shifter lowers
* cfon_hb only after cfon_h has risen, so the PMOS connect switches close last. No follower is then
* joined to a summing node or an output.
XMfw_sp fol_sp cfon_h cf_p vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; small against the follower's 1/gm
XMfw_op fol_op cfon_h cfo_p vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matches XMfw_sp
XMfw_sn fol_sn cfon_h cf_n vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matches XMfw_sp
XMfw_on fol_on cfon_h cfo_n vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matches XMfw_sp

* follower bias from the OTA's PMOS mirror, off in CLOSE
XMfb_pass fol_bias cfon_h ib vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; minimum switch, static gate
XMfb_off fol_bias cfon_hb vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; minimum switch, static gate

.ends ea_network
