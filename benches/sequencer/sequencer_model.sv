// Sequencer reference model
//
// Written from the plan's wake-up table (architecture.md, Wake-up sequence),
// not from the RTL: a timeline of rows in the table's order, each with the
// table's length, and each row's controls read from the table's columns.
// The RTL's state register, counter and output equations are not used.
//
// Timing, from the plan's text: pd high returns every row to OFF at once;
// the reset is released through a two-flop synchroniser, so the first row
// after OFF starts at the third clock edge after pd falls; bias_ok passes a
// two-flop synchroniser; every control is registered, so it shows a row one
// edge after the row starts.
`timescale 1ns / 1ps

module sequencer_model #(
    parameter int BIAS_CYCLES   = 25,
    parameter int SAMPLE_CYCLES = 110,
    parameter int HOLD_CYCLES   = 5,
    parameter int SYNC_STAGES   = 2
) (
    input  logic       clk,
    input  logic       pd,
    input  logic       cal_en,
    input  logic [1:0] gain,
    input  logic       bias_ok,
    output logic       precharge,
    output logic       sample,
    output logic       ost_enable,
    output logic       cf_short,
    output logic       cf_connect,
    output logic       ready,
    output logic [1:0] gain_step
);

  // Rows of the table, with HOLD split at its first cycle, in which the ost
  // is still on
  typedef enum {ROW_OFF, ROW_BIAS, ROW_SAMPLE, ROW_HOLD_FIRST, ROW_HOLD, ROW_CLOSE} row_t;

  // Controls of each row, from the table's columns:
  //   precharge  - hold switch column: "hold nodes precharged by the
  //                reference buffer" (BIAS), and CLOSE without calibration,
  //                where "the hold nodes stay at the reference"
  //   sample     - hold switch column: "closed" (SAMPLE)
  //   ost_enable - ost column: "on" (SAMPLE, and HOLD's first cycle)
  //   cf_short   - Cf column: "shorted" (OFF, BIAS, SAMPLE)
  //   cf_connect - Cf column: "connected" (CLOSE)
  //   ready      - ready column: 1 (CLOSE)
  function automatic logic [5:0] table_row(input row_t row, input logic calibrated);
    //              {precharge, sample, ost_enable, cf_short, cf_connect, ready}
    case (row)
      ROW_OFF:        return 6'b0_0_0_1_0_0;
      ROW_BIAS:       return 6'b1_0_0_1_0_0;
      ROW_SAMPLE:     return 6'b0_1_1_1_0_0;
      ROW_HOLD_FIRST: return 6'b0_0_1_0_0_0;
      ROW_HOLD:       return 6'b0_0_0_0_0_0;
      ROW_CLOSE:      return calibrated ? 6'b0_0_0_0_1_1 : 6'b1_0_0_0_1_1;
      default:        return 6'bxxxxxx;
    endcase
  endfunction

  // Edges since pd fell, and the edge at which each row starts (0 while it
  // has not started)
  int   edges;
  int   bias_start;
  int   sample_start;
  int   hold_start;
  int   close_start;
  logic calibrated;
  row_t row;

  // bias_ok as sampled at each edge of this wake-up, edge n at n - 1
  logic bias_seen[$];

  // The row in force after edge number at, from the starts found so far
  function automatic row_t row_after(input int at);
    if (close_start != 0 && at >= close_start) return ROW_CLOSE;
    if (hold_start != 0 && at >= hold_start) return at == hold_start ? ROW_HOLD_FIRST : ROW_HOLD;
    if (sample_start != 0 && at >= sample_start) return ROW_SAMPLE;
    if (bias_start != 0 && at >= bias_start) return ROW_BIAS;
    return ROW_OFF;
  endfunction

  task automatic clear();
    edges        = 0;
    bias_start   = 0;
    sample_start = 0;
    hold_start   = 0;
    close_start  = 0;
    calibrated   = 1'b0;
    gain_step    = 2'b00;
    row          = ROW_OFF;
    bias_seen.delete();
    {precharge, sample, ost_enable, cf_short, cf_connect, ready} = table_row(ROW_OFF, 1'b0);
  endtask

  // Start as if pd had just fallen, for a power-up with pd low
  initial clear();

  always @(posedge pd) clear();

  always @(posedge clk) begin
    if (pd !== 1'b1) begin
      // The controls show the row in force before this edge
      {precharge, sample, ost_enable, cf_short, cf_connect, ready} <= table_row(row, calibrated);

      edges = edges + 1;
      bias_seen.push_back(bias_ok);

      // OFF lasts until the reset synchroniser has passed pd's release;
      // cal_en and gain are taken as the wake-up starts
      if (bias_start == 0 && edges == SYNC_STAGES + 1) begin
        bias_start = edges;
        calibrated = cal_en;
        gain_step <= gain;
      end

      // BIAS lasts its count, and on until bias_ok has passed its synchroniser
      if (bias_start != 0 && sample_start == 0 && close_start == 0 &&
          edges >= bias_start + BIAS_CYCLES && edges > SYNC_STAGES &&
          bias_seen[edges-SYNC_STAGES-1] === 1'b1) begin
        if (calibrated) sample_start = edges;
        else close_start = edges;
      end

      // SAMPLE and HOLD last their counts
      if (sample_start != 0 && hold_start == 0 && edges == sample_start + SAMPLE_CYCLES)
        hold_start = edges;
      if (hold_start != 0 && close_start == 0 && edges == hold_start + HOLD_CYCLES)
        close_start = edges;

      row = row_after(edges);
    end
  end

endmodule
