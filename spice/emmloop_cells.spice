* emmloop top level with the sequencer as kit cells

* The macro of spice/emmloop.spice line for line, with the synthesized
* sequencer in place of the co-simulated one. A deck that uses it includes
* spice/emmloop.spice (the core, the supply switch and the sequencer's reset)
* and build/sequencer/sequencer_cells.spice (make cells) as well.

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

* reset of the sequencer, held until two clock edges after its supply is up,
* which also holds the output gates below
xreset vdd_digital pd_b vdd_seq clk_seq pd_seq vss sequencer_reset

* input buffers, always on
xbuf_cal cal_b cal_en vdd_digital vss sg13g2_buf_1
xbuf_g1 gain1_b gain1 vdd_digital vss sg13g2_buf_1
xbuf_g0 gain0_b gain0 vdd_digital vss sg13g2_buf_1

* sequencer as synthesized kit cells
xseq clk_seq pd_seq cal_b gain0_b gain1_b bias_ok pre_q samp_q osten_q cfsh_q cfon_q ready_q
+ g0_q g1_q vdd_seq vss sequencer_kit

* output buffers on the switched supply
xbuf_pre pre_seq pre_q vdd_seq vss sg13g2_buf_1
xbuf_samp samp_seq samp_q vdd_seq vss sg13g2_buf_1
xbuf_osten osten_seq osten_q vdd_seq vss sg13g2_buf_1
xbuf_cfsh cfsh_seq cfsh_q vdd_seq vss sg13g2_buf_1
xbuf_cfon cfon_seq cfon_q vdd_seq vss sg13g2_buf_1
xbuf_g1q g1_seq g1_q vdd_seq vss sg13g2_buf_1
xbuf_g0q g0_seq g0_q vdd_seq vss sg13g2_buf_1
xbuf_ready ready_seq ready_q vdd_seq vss sg13g2_buf_2

* outputs held at their power-down levels until the sequencer has settled
* into reset on its supply (design review R20)
xisolate_pre pre pd_seq pre_seq vdd_digital vss sg13g2_nor2b_1
xisolate_samp samp pd_seq samp_seq vdd_digital vss sg13g2_nor2b_1
xisolate_osten osten pd_seq osten_seq vdd_digital vss sg13g2_nor2b_1
xisolate_cfsh cfsh pd_seq cfsh_seq vdd_digital vss sg13g2_or2_1
xisolate_cfon cfon pd_seq cfon_seq vdd_digital vss sg13g2_nor2b_1
xisolate_g1 g1 pd_seq g1_seq vdd_digital vss sg13g2_nor2b_1
xisolate_g0 g0 pd_seq g0_seq vdd_digital vss sg13g2_nor2b_1
xisolate_ready ready pd_seq ready_seq vdd_digital vss sg13g2_nor2b_2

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
cw_pd_seq pd_seq vss 20f
.ends emmloop_cells

* Synthesized sequencer, with the pins of sequencer_cosim. Its reset, its
* input and output buffers and the gates on its outputs are the macro's.
.subckt sequencer_kit clk pd cal_en gain0 gain1 bias_ok pre samp osten cfsh cfon ready g0 g1
+ vdd_seq vss
xcells clk pd cal_en gain0 gain1 bias_ok pre samp osten cfsh cfon ready g0 g1 vdd_seq vss
+ sequencer_cells
.ends sequencer_kit
