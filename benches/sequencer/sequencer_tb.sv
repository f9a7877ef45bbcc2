// Sequencer self-checking testbench
`timescale 1ns / 1ps

module sequencer_tb;

  // State counts of the wake-up sequence
  localparam int BIAS_CYCLES   = 25;
  localparam int SAMPLE_CYCLES = 110;
  localparam int HOLD_CYCLES   = 5;

  localparam logic [5:0] OFF_CONTROLS        = 6'b000100;
  localparam logic [5:0] SAMPLE_CONTROLS     = 6'b011100;
  localparam logic [5:0] HOLD_FIRST_CONTROLS = 6'b001000;
  localparam logic [5:0] HOLD_CONTROLS       = 6'b000000;
  localparam logic [5:0] CLOSE_CONTROLS      = 6'b000011;
  localparam logic [5:0] BIAS_CONTROLS       = 6'b100100;
  localparam int         REPORT_LIMIT        = 30;
  localparam int         COLD_BIAS_DELAY     = 200;

  logic       base_clock = 1'b0;
  logic       clock_on = 1'b1;
  logic       strobe = 1'b0;
  logic       clk;
  logic       pd = 1'bx;
  logic       cal_en = 1'b1;
  logic [1:0] gain = 2'd0;
  logic       bias_ok = 1'b0;
  logic       cold_bias_ok = 1'b0;
  int         failures = 0;
  int         reported = 0;
  int         cold_edges = 0;
  string      scenario = "start";

  logic [7:0] observed, expected, cold_observed, cold_expected;

  // 10 MHz clock, stopped low
  always #50 base_clock = ~base_clock;
  assign clk = base_clock & clock_on;

  // Strobe 5 ns ahead of every rising edge, running while the clock is stopped
  always @(negedge base_clock) begin
    #45 strobe = 1'b1;
    #1 strobe = 1'b0;
  end

  sequencer dut (
      .clk       (clk),
      .pd        (pd),
      .cal_en    (cal_en),
      .gain      (gain),
      .bias_ok   (bias_ok),
      .precharge (observed[7]),
      .sample    (observed[6]),
      .ost_enable(observed[5]),
      .cf_short  (observed[4]),
      .cf_connect(observed[3]),
      .ready     (observed[2]),
      .gain_step (observed[1:0])
  );

  sequencer_model #(
      .BIAS_CYCLES  (BIAS_CYCLES),
      .SAMPLE_CYCLES(SAMPLE_CYCLES),
      .HOLD_CYCLES  (HOLD_CYCLES)
  ) model (
      .clk       (clk),
      .pd        (pd),
      .cal_en    (cal_en),
      .gain      (gain),
      .bias_ok   (bias_ok),
      .precharge (expected[7]),
      .sample    (expected[6]),
      .ost_enable(expected[5]),
      .cf_short  (expected[4]),
      .cf_connect(expected[3]),
      .ready     (expected[2]),
      .gain_step (expected[1:0])
  );

  sequence_trace trace (
      .clk     (clk),
      .strobe  (strobe),
      .controls(observed[7:2])
  );

  // Power-up with pd low, on a free clock and a late bias_ok
  sequencer cold_dut (
      .clk       (base_clock),
      .pd        (1'b0),
      .cal_en    (1'b1),
      .gain      (2'd3),
      .bias_ok   (cold_bias_ok),
      .precharge (cold_observed[7]),
      .sample    (cold_observed[6]),
      .ost_enable(cold_observed[5]),
      .cf_short  (cold_observed[4]),
      .cf_connect(cold_observed[3]),
      .ready     (cold_observed[2]),
      .gain_step (cold_observed[1:0])
  );

  sequencer_model #(
      .BIAS_CYCLES  (BIAS_CYCLES),
      .SAMPLE_CYCLES(SAMPLE_CYCLES),
      .HOLD_CYCLES  (HOLD_CYCLES)
  ) cold_model (
      .clk       (base_clock),
      .pd        (1'b0),
      .cal_en    (1'b1),
      .gain      (2'd3),
      .bias_ok   (cold_bias_ok),
      .precharge (cold_expected[7]),
      .sample    (cold_expected[6]),
      .ost_enable(cold_expected[5]),
      .cf_short  (cold_expected[4]),
      .cf_connect(cold_expected[3]),
      .ready     (cold_expected[2]),
      .gain_step (cold_expected[1:0])
  );

  sequence_trace cold_trace (
      .clk     (base_clock),
      .strobe  (strobe),
      .controls(cold_observed[7:2])
  );

  task automatic report(input string label, input string message);
    failures++;
    if (reported < REPORT_LIMIT) $display("FAIL %0t ns %s: %s", $time, label, message);
    else if (reported == REPORT_LIMIT) $display("further failures not printed");
    reported++;
  endtask

  task automatic fail(input string message);
    report(scenario, message);
  endtask

  task automatic compare(input string where);
    if (observed !== expected)
      fail($sformatf("%s: controls %b gain_step %b, model %b %b", where,
                     observed[7:2], observed[1:0], expected[7:2], expected[1:0]));
  endtask

  // Compare with the model at every strobe
  always @(posedge strobe) compare("strobe");

  // Check that pd high reaches every control without a clock edge
  always @(posedge pd) begin
    #1 compare("pd high");
    if (observed !== {OFF_CONTROLS, 2'b00})
      fail($sformatf("pd high: controls %b gain_step %b, not OFF", observed[7:2], observed[1:0]));
  end

  // Check the power-up instance from its third edge, once its synchroniser has run
  always @(posedge base_clock) cold_edges++;

  always @(posedge strobe) begin
    if (cold_edges >= 3 && cold_observed !== cold_expected)
      report("power-up with pd low", $sformatf("controls %b gain_step %b, model %b %b",
             cold_observed[7:2], cold_observed[1:0], cold_expected[7:2], cold_expected[1:0]));
    if (cold_observed[2] === 1'b1 && cold_expected[2] !== 1'b1)
      report("power-up with pd low", "ready high before the model's");
  end

  // Trace the power-up instance from its third edge, and raise its bias_ok after edge COLD_BIAS_DELAY
  initial begin
    repeat (3) @(posedge base_clock);
    #20 cold_trace.clear();
    repeat (COLD_BIAS_DELAY - 3) @(posedge base_clock);
    #20 cold_bias_ok = 1'b1;
  end

  // Wait for rising edges of the free clock, then 20 ns more
  task automatic cycles(input int count);
    repeat (count) @(posedge base_clock);
    #20;
  endtask

  // Move to 70 ns after the last rising edge, with the clock low
  task automatic low_phase();
    #50;
  endtask

  task automatic wake(input logic calibrate, input logic [1:0] step, input int bias_delay);
    cal_en = calibrate;
    gain   = step;
    pd     = 1'b0;
    cycles(bias_delay);
    bias_ok = 1'b1;
  endtask

  task automatic power_down(input string label, input logic check_trace);
    if (check_trace) trace.check(label);
    else trace.clear();
    pd = 1'b1;
    cycles(2);
    bias_ok = 1'b0;
    cycles(3);
  endtask

  // BIAS lasts bias_delay cycles once that reaches BIAS_CYCLES, because bias_ok
  // raised after edge bias_delay passes two flops and BIAS starts at edge 3
  task automatic expect_calibrated(input int bias_delay);
    trace.expect_state("BIAS", bias_delay > BIAS_CYCLES ? bias_delay : BIAS_CYCLES);
    trace.expect_state("SAMPLE", SAMPLE_CYCLES);
    trace.expect_state("HOLD_FIRST", 1);
    trace.expect_state("HOLD", HOLD_CYCLES - 1);
    trace.expect_state("CLOSE", 0);
  endtask

  task automatic expect_uncalibrated();
    trace.expect_state("BIAS", BIAS_CYCLES);
    trace.expect_state("CLOSE_AT_REFERENCE", 0);
  endtask

  task automatic run_until(input logic [5:0] controls, input int extra);
    int waited;
    waited = 0;
    while (observed[7:2] !== controls && waited < 400) begin
      cycles(1);
      waited++;
    end
    if (observed[7:2] !== controls) fail($sformatf("controls %b never reached", controls));
    cycles(extra);
  endtask

  task automatic stop_clock(input int length);
    logic [7:0] held;
    low_phase();
    clock_on = 1'b0;
    held = observed;
    cycles(length);
    if (observed !== held) fail($sformatf("controls moved from %b to %b with the clock stopped", held, observed));
    if (held[2] !== 1'b1 && observed[2] !== 1'b0) fail("ready rose with the clock stopped");
    low_phase();
    clock_on = 1'b1;
  endtask

  task automatic good_wake_up(input string label, input logic [1:0] step);
    wake(1'b1, step, 5);
    expect_calibrated(5);
    cycles(BIAS_CYCLES + SAMPLE_CYCLES + HOLD_CYCLES + 10);
    power_down(label, 1'b1);
  endtask

  initial begin
    int edges;

    // Check the RTL counts against the sequence
    if (dut.BIAS_CYCLES != BIAS_CYCLES || dut.SAMPLE_CYCLES != SAMPLE_CYCLES ||
        dut.HOLD_CYCLES != HOLD_CYCLES)
      fail($sformatf("RTL counts %0d, %0d, %0d, sequence %0d, %0d, %0d", dut.BIAS_CYCLES,
                     dut.SAMPLE_CYCLES, dut.HOLD_CYCLES, BIAS_CYCLES, SAMPLE_CYCLES, HOLD_CYCLES));

    // Raise pd from unknown, because the flops reset on its edge
    #10 pd = 1'b1;
    cycles(5);
    power_down("start", 1'b0);

    // Run one calibrated wake-up
    scenario = "wake-up";
    $display("sequencer_tb: %s", scenario);
    good_wake_up(scenario, 2'd2);

    // Hold BIAS until bias_ok, and time its synchroniser
    scenario = "late bias_ok";
    $display("sequencer_tb: %s", scenario);
    wake(1'b1, 2'd1, 80);
    expect_calibrated(80);
    edges = 0;
    while (observed[6] !== 1'b1 && edges < 10) begin
      cycles(1);
      edges++;
    end
    if (edges != 4) fail($sformatf("sample rose %0d edges after bias_ok, expected 4", edges));
    cycles(SAMPLE_CYCLES + HOLD_CYCLES + 10);
    power_down(scenario, 1'b1);

    scenario = "no bias_ok";
    $display("sequencer_tb: %s", scenario);
    cal_en = 1'b1;
    pd = 1'b0;
    cycles(300);
    if (observed[2] !== 1'b0) fail("ready high without bias_ok");
    trace.expect_state("BIAS", 0);
    power_down(scenario, 1'b1);

    // Go from BIAS to CLOSE with cal_en low
    scenario = "cal_en low";
    $display("sequencer_tb: %s", scenario);
    wake(1'b0, 2'd1, 5);
    expect_uncalibrated();
    cycles(BIAS_CYCLES + 20);
    power_down(scenario, 1'b1);

    // Change cal_en and gain after the sequencer has left OFF
    scenario = "inputs latched, cal_en high";
    $display("sequencer_tb: %s", scenario);
    wake(1'b1, 2'd3, 5);
    expect_calibrated(5);
    cycles(5);
    cal_en = 1'b0;
    gain   = 2'd0;
    cycles(60);
    gain = 2'd1;
    cycles(BIAS_CYCLES + SAMPLE_CYCLES + HOLD_CYCLES);
    if (observed[1:0] !== 2'd3) fail($sformatf("gain_step %0d after gain changed, expected 3", observed[1:0]));
    power_down(scenario, 1'b1);

    scenario = "inputs latched, cal_en low";
    $display("sequencer_tb: %s", scenario);
    wake(1'b0, 2'd1, 5);
    expect_uncalibrated();
    cycles(5);
    cal_en = 1'b1;
    gain   = 2'd2;
    cycles(BIAS_CYCLES + SAMPLE_CYCLES);
    if (observed[1:0] !== 2'd1) fail($sformatf("gain_step %0d after gain changed, expected 1", observed[1:0]));
    power_down(scenario, 1'b1);

    scenario = "new inputs at the next wake-up";
    $display("sequencer_tb: %s", scenario);
    good_wake_up(scenario, 2'd0);

    // Raise pd in every state, with the clock high and low, then wake up again
    scenario = "pd in OFF";
    $display("sequencer_tb: %s", scenario);
    wake(1'b1, 2'd1, 1);
    power_down(scenario, 1'b0);
    good_wake_up({scenario, ", next wake-up"}, 2'd1);

    scenario = "pd in BIAS";
    $display("sequencer_tb: %s", scenario);
    wake(1'b1, 2'd2, 5);
    run_until(BIAS_CONTROLS, 10);
    low_phase();
    power_down(scenario, 1'b0);
    good_wake_up({scenario, ", next wake-up"}, 2'd2);

    scenario = "pd in SAMPLE";
    $display("sequencer_tb: %s", scenario);
    wake(1'b1, 2'd3, 5);
    run_until(SAMPLE_CONTROLS, 60);
    power_down(scenario, 1'b0);
    good_wake_up({scenario, ", next wake-up"}, 2'd3);

    scenario = "pd in HOLD, first cycle";
    $display("sequencer_tb: %s", scenario);
    wake(1'b1, 2'd1, 5);
    run_until(HOLD_FIRST_CONTROLS, 0);
    low_phase();
    power_down(scenario, 1'b0);
    good_wake_up({scenario, ", next wake-up"}, 2'd1);

    scenario = "pd in HOLD";
    $display("sequencer_tb: %s", scenario);
    wake(1'b1, 2'd2, 5);
    run_until(HOLD_CONTROLS, 2);
    power_down(scenario, 1'b0);
    good_wake_up({scenario, ", next wake-up"}, 2'd2);

    scenario = "pd in CLOSE";
    $display("sequencer_tb: %s", scenario);
    wake(1'b1, 2'd3, 5);
    run_until(CLOSE_CONTROLS, 20);
    low_phase();
    power_down(scenario, 1'b0);
    good_wake_up({scenario, ", next wake-up"}, 2'd3);

    scenario = "pd in CLOSE without calibration";
    $display("sequencer_tb: %s", scenario);
    wake(1'b0, 2'd0, 5);
    run_until({1'b1, CLOSE_CONTROLS[4:0]}, 5);
    power_down(scenario, 1'b0);
    good_wake_up({scenario, ", next wake-up"}, 2'd0);

    // Stop the clock in power-down and in each state before CLOSE
    scenario = "pd falls with the clock stopped";
    $display("sequencer_tb: %s", scenario);
    low_phase();
    clock_on = 1'b0;
    wake(1'b1, 2'd2, 30);
    if (observed !== {OFF_CONTROLS, 2'b00}) fail("left OFF with the clock stopped");
    low_phase();
    clock_on = 1'b1;
    expect_calibrated(5);
    cycles(BIAS_CYCLES + SAMPLE_CYCLES + HOLD_CYCLES + 10);
    power_down(scenario, 1'b1);

    scenario = "clock stopped in every state";
    $display("sequencer_tb: %s", scenario);
    wake(1'b1, 2'd1, 5);
    expect_calibrated(5);
    run_until(BIAS_CONTROLS, 8);
    stop_clock(30);
    run_until(SAMPLE_CONTROLS, 50);
    stop_clock(50);
    run_until(HOLD_FIRST_CONTROLS, 0);
    stop_clock(20);
    run_until(HOLD_CONTROLS, 1);
    stop_clock(20);
    run_until(CLOSE_CONTROLS, 3);
    stop_clock(20);
    if (observed[2] !== 1'b1) fail("ready low after the clock returned in CLOSE");
    cycles(5);
    power_down(scenario, 1'b1);

    // Let the power-up instance finish
    if (cold_edges < COLD_BIAS_DELAY + SAMPLE_CYCLES + HOLD_CYCLES + 20)
      cycles(COLD_BIAS_DELAY + SAMPLE_CYCLES + HOLD_CYCLES + 20 - cold_edges);
    cold_trace.expect_state("BIAS", COLD_BIAS_DELAY);
    cold_trace.expect_state("SAMPLE", SAMPLE_CYCLES);
    cold_trace.expect_state("HOLD_FIRST", 1);
    cold_trace.expect_state("HOLD", HOLD_CYCLES - 1);
    cold_trace.expect_state("CLOSE", 0);
    cold_trace.check("power-up with pd low");

    failures += trace.failures + cold_trace.failures;
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
