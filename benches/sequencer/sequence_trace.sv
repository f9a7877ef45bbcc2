// Sequencer state trace
`timescale 1ns / 1ps

module sequence_trace (
    input logic       clk,
    input logic       strobe,
    input logic [5:0] controls
);

  string state_name[$];
  int    state_cycles[$];
  string expected_name[$];
  int    expected_cycles[$];
  logic  clocked = 1'b0;
  int    failures = 0;
  int    last;

  function automatic string decode(input logic [5:0] value);
    case (value)
      6'b000100: return "OFF";
      6'b100100: return "BIAS";
      6'b011100: return "SAMPLE";
      6'b001000: return "HOLD_FIRST";
      6'b000000: return "HOLD";
      6'b000011: return "CLOSE";
      6'b100011: return "CLOSE_AT_REFERENCE";
      default:   return "ILLEGAL";
    endcase
  endfunction

  // Count a cycle only after a clock edge, so that a stopped clock adds none
  always @(posedge clk) clocked = 1'b1;

  always @(posedge strobe) begin
    if (clocked) begin
      clocked = 1'b0;
      last = state_name.size() - 1;
      if (last >= 0 && state_name[last] == decode(controls))
        state_cycles[last] = state_cycles[last] + 1;
      else begin
        state_name.push_back(decode(controls));
        state_cycles.push_back(1);
      end
    end
  end

  task automatic clear();
    state_name.delete();
    state_cycles.delete();
    expected_name.delete();
    expected_cycles.delete();
  endtask

  // A count of 0 stands for any length, for the last state
  task automatic expect_state(input string name, input int cycles);
    expected_name.push_back(name);
    expected_cycles.push_back(cycles);
  endtask

  task automatic check(input string label);
    int    first;
    int    index;
    string seen;

    // Skip the OFF cycles before the wake-up
    first = 0;
    while (first < state_name.size() && state_name[first] == "OFF") first++;

    seen = "";
    for (index = first; index < state_name.size(); index++)
      seen = {seen, " ", state_name[index], $sformatf("*%0d", state_cycles[index])};

    if (state_name.size() - first != expected_name.size()) begin
      failures++;
      $display("FAIL %s: %0d states after OFF, expected %0d:%s", label,
               state_name.size() - first, expected_name.size(), seen);
    end else begin
      for (index = 0; index < expected_name.size(); index++) begin
        if (state_name[first+index] != expected_name[index]) begin
          failures++;
          $display("FAIL %s: state %0d is %s, expected %s:%s", label, index,
                   state_name[first+index], expected_name[index], seen);
        end else if (expected_cycles[index] != 0 &&
                     state_cycles[first+index] != expected_cycles[index]) begin
          failures++;
          $display("FAIL %s: %s lasted %0d cycles, expected %0d", label,
                   expected_name[index], state_cycles[first+index], expected_cycles[index]);
        end
      end
    end
    clear();
  endtask

endmodule
