// emmloop wake-up sequencer
`timescale 1ns / 1ps

module sequencer #(
    parameter int BIAS_CYCLES   = 25,
    parameter int SAMPLE_CYCLES = 110,
    parameter int HOLD_CYCLES   = 5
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

  typedef enum logic [2:0] {
    OFF    = 3'd0,
    BIAS   = 3'd1,
    SAMPLE = 3'd2,
    HOLD   = 3'd3,
    CLOSE  = 3'd4
  } state_t;

  localparam int COUNT_BITS = $clog2(SAMPLE_CYCLES + 1);

  logic                  gated_clk;
  logic [1:0]            reset_sync;
  logic [1:0]            bias_ok_sync;
  logic                  run;
  state_t                state;
  logic [COUNT_BITS-1:0] count;
  logic                  calibrate;

  // Gate the clock off in power-down
  sg13g2_lgcp_1 clock_gate (
      .GCLK(gated_clk),
      .CLK (clk),
      .GATE(~pd)
  );

  // Release reset through two flops
  always_ff @(posedge gated_clk or posedge pd) begin
    if (pd) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign run = reset_sync[1];

  // Synchronise bias_ok
  always_ff @(posedge gated_clk or posedge pd) begin
    if (pd) bias_ok_sync <= 2'b00;
    else bias_ok_sync <= {bias_ok_sync[0], bias_ok};
  end

  // Step the wake-up states
  always_ff @(posedge gated_clk or posedge pd) begin
    if (pd) begin
      state     <= OFF;
      count     <= '0;
      calibrate <= 1'b0;
      gain_step <= 2'b00;
    end else begin
      case (state)
        OFF: begin
          if (run) begin
            calibrate <= cal_en;
            gain_step <= gain;
            count     <= '0;
            state     <= BIAS;
          end
        end
        BIAS: begin
          if (count >= COUNT_BITS'(BIAS_CYCLES - 1) && bias_ok_sync[1]) begin
            count <= '0;
            if (calibrate) state <= SAMPLE;
            else state <= CLOSE;
          end else if (count < COUNT_BITS'(BIAS_CYCLES - 1)) begin
            count <= count + 1'b1;
          end
        end
        SAMPLE: begin
          if (count == COUNT_BITS'(SAMPLE_CYCLES - 1)) begin
            count <= '0;
            state <= HOLD;
          end else begin
            count <= count + 1'b1;
          end
        end
        HOLD: begin
          if (count == COUNT_BITS'(HOLD_CYCLES - 1)) begin
            count <= '0;
            state <= CLOSE;
          end else begin
            count <= count + 1'b1;
          end
        end
        CLOSE: ;
        default: state <= OFF;
      endcase
    end
  end

  // Register the controls so that none glitches
  always_ff @(posedge gated_clk or posedge pd) begin
    if (pd) begin
      precharge  <= 1'b0;
      sample     <= 1'b0;
      ost_enable <= 1'b0;
      cf_short   <= 1'b1;
      cf_connect <= 1'b0;
      ready      <= 1'b0;
    end else begin
      precharge  <= (state == BIAS) || (state == CLOSE && !calibrate);
      sample     <= (state == SAMPLE);
      ost_enable <= (state == SAMPLE) || (state == HOLD && count == '0);
      cf_short   <= (state == OFF) || (state == BIAS) || (state == SAMPLE);
      cf_connect <= (state == CLOSE);
      ready      <= (state == CLOSE);
    end
  end

endmodule
