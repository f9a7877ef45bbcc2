// Sequencer reset test
`timescale 1ns / 1ps

module sequencer_reset_tb;

  logic       clk = 1'b0;
  logic       pd = 1'bx;
  logic       cal_en = 1'b1;
  logic [1:0] gain = 2'd2;
  logic       bias_ok = 1'b0;
  logic       precharge, sample, ost_enable, cf_short, cf_connect, ready;
  logic [1:0] gain_step;
  int         unknowns = 0;
  int         checks = 0;

  always #50 clk = ~clk;

  sequencer dut (
      .clk       (clk),
      .pd        (pd),
      .cal_en    (cal_en),
      .gain      (gain),
      .bias_ok   (bias_ok),
      .precharge (precharge),
      .sample    (sample),
      .ost_enable(ost_enable),
      .cf_short  (cf_short),
      .cf_connect(cf_connect),
      .ready     (ready),
      .gain_step (gain_step)
  );

  task automatic check_known(input string where);
    logic [7:0] outputs;
    string      names[8];
    names   = '{"precharge", "sample", "ost_enable", "cf_short", "cf_connect", "ready", "gain_step[1]", "gain_step[0]"};
    outputs = {precharge, sample, ost_enable, cf_short, cf_connect, ready, gain_step};
    checks++;
    for (int bit_index = 0; bit_index < 8; bit_index++) begin
      if (outputs[7-bit_index] !== 1'b0 && outputs[7-bit_index] !== 1'b1) begin
        unknowns++;
        if (unknowns <= 20)
          $display("UNKNOWN %0t ns %s: %s = %b", $time, where, names[bit_index], outputs[7-bit_index]);
      end
    end
  endtask

  // Check 5 ns ahead of every rising edge
  task automatic cycles(input int count, input string where);
    repeat (count) begin
      @(negedge clk);
      #45 check_known(where);
      @(posedge clk);
    end
    #20;
  endtask

  task automatic wake_up(input logic calibrate, input int length, input string where);
    $display("sequencer_reset_tb: %s", where);
    cal_en = calibrate;
    pd     = 1'b0;
    cycles(5, where);
    bias_ok = 1'b1;
    cycles(length, where);
  endtask

  initial begin
    // Raise pd from unknown with the clock low, and check before any edge
    #10 pd = 1'b1;
    #1 check_known("pd high, no clock edge");
    cycles(10, "pd high");

    wake_up(1'b1, 80, "released, cal_en high");

    // Reset again in SAMPLE and in CLOSE, between clock edges
    pd = 1'b1;
    bias_ok = 1'b0;
    #1 check_known("pd high in SAMPLE");
    cycles(5, "pd high");
    wake_up(1'b1, 170, "released, cal_en high, to CLOSE");

    pd = 1'b1;
    bias_ok = 1'b0;
    #1 check_known("pd high in CLOSE");
    cycles(5, "pd high");
    wake_up(1'b0, 40, "released, cal_en low");

    pd = 1'b1;
    #1 check_known("pd high in CLOSE");
    cycles(3, "pd high");

    $display("sequencer_reset_tb: %0d checks", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
