// Watch of the sequencer's own clock in CLOSE (design review R27 and R46)
//
// ready must rise at the first edge of the flops' clock after CLOSE is
// entered, one cycle of the pin clock after the entry, and no edge of the
// flops' clock may follow it until pd.
`timescale 1ns / 1ps

module clock_watch #(
    parameter logic [2:0] CLOSE_CODE = 3'd4
) (
    input logic       clk,        // the pin clock, as the sequencer gets it
    input logic       flop_clk,   // the clock that reaches the sequencer's flops
    input logic       pd,
    input logic [2:0] state,
    input logic       ready
);

  int failures = 0;
  int closes = 0;          // CLOSE entries seen
  int late_edges = 0;      // flop clock edges after ready
  int reported = 0;
  logic entered = 1'b0;    // CLOSE entered at the last pin clock edge

  task automatic fail(input string message);
    failures++;
    if (reported < 10) $display("FAIL %0t ns clock in CLOSE: %s", $time, message);
    reported++;
  endtask

  // An edge that reaches the flops with ready already high is one too many
  always @(posedge flop_clk) begin
    if (pd !== 1'b1 && ready === 1'b1 && state === CLOSE_CODE) begin
      late_edges++;
      fail("a clock edge reached the flops after ready rose");
    end
  end

  // Once the edge that enters CLOSE has settled, the next pin clock edge
  // must raise ready
  always @(posedge clk) begin
    #1;
    if (pd !== 1'b1) begin
      if (entered && ready !== 1'b1) fail("ready did not rise one cycle after CLOSE was entered");
      entered = (state === CLOSE_CODE && ready !== 1'b1);
      if (entered) closes++;
    end else entered = 1'b0;
  end

  always @(posedge pd) entered = 1'b0;

endmodule
