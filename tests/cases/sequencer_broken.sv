// Sequencer that does not compile
module sequencer (
    input logic clk
  logic state;
endmodule
