// Sequencer reference model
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

  typedef enum {OFF, BIAS, SAMPLE, HOLD, CLOSE} phase_t;

  phase_t                 phase;
  int                     released;
  int                     elapsed;
  logic [SYNC_STAGES-1:0] bias_history;
  logic                   calibrate;

  // Start as if pd had just fallen, for a power-up with pd low
  initial begin
    phase        = OFF;
    released     = 0;
    elapsed      = 0;
    bias_history = '0;
    calibrate    = 1'b0;
    gain_step    = 2'b00;
    {precharge, sample, ost_enable, cf_short, cf_connect, ready} = 6'b000100;
  end

  always @(posedge clk or posedge pd) begin
    if (pd) begin
      phase        <= OFF;
      released     <= 0;
      elapsed      <= 0;
      bias_history <= '0;
      calibrate    <= 1'b0;
      gain_step    <= 2'b00;
      {precharge, sample, ost_enable, cf_short, cf_connect, ready} <= 6'b000100;
    end else begin
      // Drive the controls from the phase before this edge
      precharge  <= phase == BIAS || (phase == CLOSE && !calibrate);
      sample     <= phase == SAMPLE;
      ost_enable <= phase == SAMPLE || (phase == HOLD && elapsed == 0);
      cf_short   <= phase == OFF || phase == BIAS || phase == SAMPLE;
      cf_connect <= phase == CLOSE;
      ready      <= phase == CLOSE;

      bias_history <= {bias_history, bias_ok};
      if (released < SYNC_STAGES) released <= released + 1;

      // Advance the phase
      elapsed <= elapsed + 1;
      case (phase)
        OFF:
          if (released == SYNC_STAGES) begin
            calibrate <= cal_en;
            gain_step <= gain;
            elapsed   <= 0;
            phase     <= BIAS;
          end
        BIAS:
          if (elapsed + 1 >= BIAS_CYCLES && bias_history[SYNC_STAGES-1]) begin
            elapsed <= 0;
            if (calibrate) phase <= SAMPLE;
            else phase <= CLOSE;
          end
        SAMPLE:
          if (elapsed + 1 == SAMPLE_CYCLES) begin
            elapsed <= 0;
            phase   <= HOLD;
          end
        HOLD:
          if (elapsed + 1 == HOLD_CYCLES) begin
            elapsed <= 0;
            phase   <= CLOSE;
          end
        CLOSE: ;
      endcase
    end
  end

endmodule
