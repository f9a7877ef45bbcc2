* emmloop top level

* Analog core. Each loop that a stability bench breaks runs through a pair of
* ports (ota_out to out, out to sense, the common-mode loops' out to in),
* which the top level joins.
.subckt emmloop_core vdd vss inp inn fbp fbn outp outn
+ pd_h pd_hb pre_h pre_hb samp_h samp_hb osten_h osten_hb cfsh_h cfsh_hb cfon_h cfon_hb
+ g0_h g0_hb g1_h g1_hb bias_ok_h
+ ota_outp ota_outn sense_p sense_n ota_cmfb_out ota_cmfb_in ost_cmfb_out ost_cmfb_in

* bias and reference
xbias vdd vss pd_h pd_hb vcm ib_ota ib_ost ib_fbamp bias_ok_h bias

* error amplifier
* The feedback amplifier's outputs cross into the network, so that the
* fed-back signal reaches the summing node with the sign of the input.
xea vdd vss inp inn fba_n fba_p ota_outp ota_outn outp outn hold_n hold_p vcm ib_ota pd_h pd_hb
+ cfon_h cfon_hb cfsh_h cfsh_hb ota_cmfb_out ota_cmfb_in ea

* feedback amplifier
xfbamp vdd vss fbp fbn fba_p fba_n vcm ib_fbamp pd_h pd_hb g0_h g0_hb g1_h g1_hb fbamp

* offset sampling
* ost_p reaches the auxiliary input auxn through hold_p: the crossing makes
* the sampling loop negative.
xost vdd vss sense_p sense_n ost_p ost_n vcm ib_ost osten_h osten_hb ost_cmfb_out ost_cmfb_in ost
xswitch vdd vss ost_p ost_n hold_p hold_n vcm samp_h samp_hb pre_h pre_hb pd_h pd_hb hold_switch
xhold hold_p hold_n vss hold_cap

* wire estimates
cw_vcm vcm vss 100f
cw_fba_p fba_p vss 50f
cw_fba_n fba_n vss 50f
cw_hold_p hold_p vss 30f
cw_hold_n hold_n vss 30f
cw_ost_p ost_p vss 20f
cw_ost_n ost_n vss 20f
cw_sense_p sense_p vss 30f
cw_sense_n sense_n vss 30f
cw_ib_ota ib_ota vss 30f
cw_ib_ost ib_ost vss 30f
cw_ib_fbamp ib_fbamp vss 30f
.ends emmloop_core

.subckt emmloop vdd vss vdd_digital inp inn fbp fbn outp outn pd clk cal_en gain1 gain0 ready

* power-down pin
xbuf_pd pd_b pd vdd_digital vss sg13g2_buf_1

* clock pin, held high in power-down
* The clock runs on in power-down. pd_b cuts both stacks of the OR gate, so
* the toggling pin meets only its gates and switches no current from
* vdd_digital.
xgate_clk clk_seq pd_b clk vdd_digital vss sg13g2_or2_1

* sequencer supply, off in power-down
xsupply vdd_digital pd_b vdd_seq vss sequencer_switch

* sequencer, co-simulated (emmloop_cells has it as kit cells)
xseq clk_seq pd_b cal_en gain0 gain1 bias_ok pre_seq samp_seq osten_seq cfsh_seq cfon_seq ready_seq
+ g0_seq g1_seq vdd_seq vdd_digital vss sequencer_cosim

* outputs held at their power-down levels while the sequencer is off
xisolate_pre pre pd_b pre_seq vdd_digital vss sg13g2_nor2b_1
xisolate_samp samp pd_b samp_seq vdd_digital vss sg13g2_nor2b_1
xisolate_osten osten pd_b osten_seq vdd_digital vss sg13g2_nor2b_1
xisolate_cfsh cfsh pd_b cfsh_seq vdd_digital vss sg13g2_or2_1
xisolate_cfon cfon pd_b cfon_seq vdd_digital vss sg13g2_nor2b_1
xisolate_g1 g1 pd_b g1_seq vdd_digital vss sg13g2_nor2b_1
xisolate_g0 g0 pd_b g0_seq vdd_digital vss sg13g2_nor2b_1
xisolate_ready ready pd_b ready_seq vdd_digital vss sg13g2_nor2b_2

* level shifters
xshift vdd vdd_digital vss pd_b pre samp osten cfsh cfon g0 g1 bias_ok_h
+ pd_h pd_hb pre_h pre_hb samp_h samp_hb osten_h osten_hb cfsh_h cfsh_hb cfon_h cfon_hb
+ g0_h g0_hb g1_h g1_hb bias_ok level_shift

* analog core, every loop closed
xcore vdd vss inp inn fbp fbn outp outn
+ pd_h pd_hb pre_h pre_hb samp_h samp_hb osten_h osten_hb cfsh_h cfsh_hb cfon_h cfon_hb
+ g0_h g0_hb g1_h g1_hb bias_ok_h
+ outp outn outp outn ota_cmfb ota_cmfb ost_cmfb ost_cmfb emmloop_core

* wire estimates
cw_pd_h pd_h vss 50f
cw_pd_hb pd_hb vss 50f
cw_vdd_seq vdd_seq vss 100f
.ends emmloop

* Switched supply of the sequencer
* The kit cells of the sequencer leak about 0.8 uA at ff_hot with their clock
* stopped, most of the power-down budget, so their supply is cut in power-down
* and clamped to vss. Thick-oxide devices leak little across the open switch.
.subckt sequencer_switch vdd_digital pd vdd_seq vss
XMswitch vdd_seq pd vdd_digital vdd_digital sg13_hv_pmos w=100u l=0.45u ng=10 as=20.5p ad=20.5p ps=114.1u pd=114.1u ; about 290 Ohm at ss_cold
XMclamp vdd_seq pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdecap vdd_seq vss sg13g2_decap_8 m=32 ; kit decoupling cells against the clock edges
.ends sequencer_switch

* Sequencer through d_cosim, with the pins of sequencer_kit. The kit buffers
* on its inputs and outputs give the bridges real loads and edges, and the
* output buffers sit on the switched supply as the kit cells do.
.subckt sequencer_cosim clk pd cal_en gain0 gain1 bias_ok pre samp osten cfsh cfon ready g0 g1
+ vdd_seq vdd_digital vss

* input buffers
xbuf_cal cal_b cal_en vdd_digital vss sg13g2_buf_1
xbuf_g1 gain1_b gain1 vdd_digital vss sg13g2_buf_1
xbuf_g0 gain0_b gain0 vdd_digital vss sg13g2_buf_1

* logic
* One threshold at mid-supply, because a window between two thresholds
* gives the logic an unknown clock level, which it counts as a second edge.
abridge_in [clk pd cal_b gain1_b gain0_b bias_ok] [d_clk d_pd d_cal d_gain1 d_gain0 d_bias_ok] seq_in
.model seq_in adc_bridge(in_low={vdd_digital/2} in_high={vdd_digital/2})
aseq [d_clk d_pd d_cal d_gain1 d_gain0 d_bias_ok] [d_pre d_samp d_osten d_cfsh d_cfon d_ready d_g1 d_g0] seq_logic
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]
abridge_out [d_pre d_samp d_osten d_cfsh d_cfon d_ready d_g1 d_g0] [pre_d samp_d osten_d cfsh_d cfon_d ready_d g1_d g0_d] seq_out
.model seq_out dac_bridge(out_low=0 out_high={vdd_digital} out_undef=0 t_rise=0.2n t_fall=0.2n)

* output buffers
xbuf_pre pre pre_d vdd_seq vss sg13g2_buf_1
xbuf_samp samp samp_d vdd_seq vss sg13g2_buf_1
xbuf_osten osten osten_d vdd_seq vss sg13g2_buf_1
xbuf_cfsh cfsh cfsh_d vdd_seq vss sg13g2_buf_1
xbuf_cfon cfon cfon_d vdd_seq vss sg13g2_buf_1
xbuf_g1q g1 g1_d vdd_seq vss sg13g2_buf_1
xbuf_g0q g0 g0_d vdd_seq vss sg13g2_buf_1
xbuf_ready ready ready_d vdd_seq vss sg13g2_buf_2
.ends sequencer_cosim
