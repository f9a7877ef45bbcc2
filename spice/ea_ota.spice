* ea_ota: folded-cascode error amplifier OTA

.subckt ea_ota vdd vss inp inn outp outn auxp auxn vcm ib pd_h pd_hb vcmfb cmfb_in
* The common-mode loop leaves through vcmfb and returns through cmfb_in,
* which the level above joins, so that a bench can break it there.

* bias from the ib sink
* The unit PMOS at ib and the sink reference each sit under a cascode like the devices that copy
* them, so the copies keep their ratios at every corner. The common-mode loop trims only the
* difference between sources and sinks, and every ratio error shows up as output common-mode offset.
XMib ib_unit ib vdd vdd sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; unit PMOS, 10 uA
XMibc ib vbpc ib_unit vdd sg13_hv_pmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; wide for headroom at ff_hot
XMbn vbn ib vdd vdd sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; 20 uA into the tail reference
XMbnd vbn vbn vss vss sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; 2 NMOS units of 4u, large for matching
XMbs vbs ib vdd vdd sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; unit copy, 10 uA
XMbsc vbs vbnc bs_unit vss sg13_hv_nmos w=10u l=1.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; wide for headroom at ff_hot
XMbsd bs_unit vbs vss vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; NMOS unit for the fixed sinks
XMbc vbnc ib vdd vdd sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; unit copy, 10 uA
XMbcd vbnc vbnc vss vss sg13_hv_nmos w=1u l=3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; weak diode sets sink Vds near 0.4 V
XMbp vbpc vbn vss vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; NMOS unit, 10 uA
XMbpd vbpc vbpc vdd vdd sg13_hv_pmos w=2u l=1.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; weak diode sets source Vds near 0.45 V

* main input pair, 120 uA per side
XMin_p fold_n inp tail vss sg13_hv_nmos w=240u l=1u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u ; gm 1.8 mS for A0 against the 2 MOhm Rf load
XMin_n fold_p inn tail vss sg13_hv_nmos w=240u l=1u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u ; matches XMin_p
XMtail tail vbn vss vss sg13_hv_nmos w=96u l=1u ng=24 as=19.44p ad=18.24p ps=113.7u pd=105.1u ; 24 units, 240 uA

* auxiliary pair at 1/30 of the main transconductance
* Each side gives 1/(Rdeg + 1/gm), about 62 uS at tt. 1/gm is about a third of Rdeg, so Rdeg
* makes up three quarters of the pair's 1/Gm and the device's own gm the rest.
XMaux_p fold_n auxp aux_sp vss sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; gm 0.24 mS, about three times 1/Rdeg (85 uS)
XMaux_n fold_p auxn aux_sn vss sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; matches XMaux_p
XRdeg_p aux_sp aux_mid vss rppd w=1u l=38u ; 2 x 12 kOhm, 1/30 ratio at tt
XRdeg_n aux_mid aux_sn vss rppd w=1u l=38u ; matches XRdeg_p
XMaux_tp aux_sp vbn vss vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 20 uA, twice the 7 uA swing at 0.3 V
XMaux_tn aux_sn vbn vss vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; matches XMaux_tp

* PMOS sources at the folding nodes, 220 uA each
XMsrc_p fold_p ib vdd vdd sg13_hv_pmos w=220u l=1u ng=22 as=44.8p ad=41.8p ps=249u pd=228.4u ; 22 units
XMsrc_n fold_n ib vdd vdd sg13_hv_pmos w=220u l=1u ng=22 as=44.8p ad=41.8p ps=249u pd=228.4u ; 22 units

* PMOS cascodes, 80 uA each
XMpc_p outp vbpc fold_p vdd sg13_hv_pmos w=64u l=0.45u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u ; short l keeps the folding pole near 3 x UGB
XMpc_n outn vbpc fold_n vdd sg13_hv_pmos w=64u l=0.45u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u ; matches XMpc_p

* NMOS cascode sinks, half fixed and half from the common-mode loop
XMnc_p outp vbnc sink_p vss sg13_hv_nmos w=40u l=1.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; long l for rout
XMnc_n outn vbnc sink_n vss sg13_hv_nmos w=40u l=1.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; matches XMnc_p
XMsink_p sink_p vbs vss vss sg13_hv_nmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; 4 units, 40 uA
XMsink_n sink_n vbs vss vss sg13_hv_nmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; 4 units, 40 uA
XMsinkc_p sink_p cmfb_in vss vss sg13_hv_nmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; 2 x XMcm_nd, 40 uA
XMsinkc_n sink_n cmfb_in vss vss sg13_hv_nmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; 2 x XMcm_nd, 40 uA

* common-mode sense, each output against vcm
XMcm_ap cm_d outp cm_ta vss sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; wide for loop gain and matching
XMcm_ar cm_r vcm cm_ta vss sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; matches XMcm_ap
XMcm_bp cm_d outn cm_tb vss sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; matches XMcm_ap
XMcm_br cm_r vcm cm_tb vss sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; matches XMcm_ap
XMcm_ta cm_ta vbn vss vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 20 uA
XMcm_tb cm_tb vbn vss vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 20 uA

* common-mode control to the sinks
XMcm_d cm_d cm_d vdd vdd sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; 20 uA at balance
XMcm_r cm_r cm_r vdd vdd sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; gives the reference side the same drain voltage
XMcm_m vcmfb cm_d vdd vdd sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; 1:1 copy of XMcm_d
XMcm_ndc vcmfb vbnc cm_unit vss sg13_hv_nmos w=20u l=1.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; wide for headroom at ff_hot
XMcm_nd cm_unit vcmfb vss vss sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; short l keeps the vcmfb pole high

* power-down clamps
XMpd_ib ib pd_hb vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; minimum switch, static gate
XMpd_bpc vbpc pd_hb vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; minimum switch, static gate
XMpd_cmd cm_d pd_hb vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; minimum switch, static gate
XMpd_bn vbn pd_h vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; minimum switch, static gate
XMpd_bs vbs pd_h vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; minimum switch, static gate
XMpd_bnc vbnc pd_h vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; minimum switch, static gate
XMpd_cmfb vcmfb pd_h vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; minimum switch, static gate

* outputs left free in power-down
* Nothing parks the outputs, so that Rf, which joins them to the summing nodes, carries no current
* from the baseband source or the demodulator while the macro sleeps. Every device on the outputs is
* then cut off, and they settle near the inputs' common mode.

.ends ea_ota
