* emmloop top level with the sequencer as kit cells

* The macro of spice/emmloop.spice line for line, with the synthesized
* sequencer in place of the co-simulated one. A deck that uses it includes
* build/sequencer/sequencer_cells.spice (make cells) as well.

.subckt emmloop_cells vdd vss vdd_digital inp inn fbp fbn outp outn pd clk cal_en gain1 gain0 ready

* power-down pin
xbuf_pd pd_b pd vdd_digital vss sg13g2_buf_1

* clock pin, held high in power-down
* The clock runs on in power-down. pd_b cuts both stacks of the OR gate, so
* the toggling pin meets only its gates and switches no current from
* vdd_digital.
xgate_clk clk_seq pd_b clk vdd_digital vss sg13g2_or2_1

* sequencer supply, off in power-down
xsupply vdd_digital pd_b vdd_seq vss sequencer_switch

* sequencer as synthesized kit cells
xseq clk_seq pd_b cal_en gain0 gain1 bias_ok pre_seq samp_seq osten_seq cfsh_seq cfon_seq ready_seq
+ g0_seq g1_seq vdd_seq vdd_digital vss sequencer_kit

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
.ends emmloop_cells

* Synthesized sequencer on the switched supply, with its reset held until
* that supply is up. The flops take their reset from pd alone, so a reset
* that ended before the supply rose would leave them in any state.
.subckt sequencer_kit clk pd cal_en gain0 gain1 bias_ok pre samp osten cfsh cfon ready g0 g1
+ vdd_seq vdd_digital vss

* reset until the supply is up
xreset vdd_digital pd vdd_seq pd_seq vss sequencer_reset

* logic
xcells clk pd_seq cal_en gain0 gain1 bias_ok pre samp osten cfsh cfon ready g0 g1 vdd_seq vss
+ sequencer_cells
.ends sequencer_kit

* Reset of the switched sequencer: pd, or its supply not yet up. The delay
* cell holds the reset on after the buffer's threshold at half the supply,
* while the rail finishes its rise.
.subckt sequencer_reset vdd_digital pd vdd_seq pd_seq vss
xgood seq_up vdd_seq vdd_digital vss sg13g2_buf_1
xdelay seq_good seq_up vdd_digital vss sg13g2_dlygate4sd3_1
xreset pd_seq pd seq_good vdd_digital vss sg13g2_nand2b_1
.ends sequencer_reset
