`timescale 1ps/1fs

module weiqpll_sequencer #(
  parameter int BIAS_CYCLES = 20,
  parameter int PRESET_CYCLES = 4,
  parameter int CLOSE_CYCLES = 2,
  parameter int SETTLE_CYCLES = 250,
  parameter int LOCK_LIMIT = 512
) (
  input  logic       ref_clk,
  input  logic       reset_n,
  input  logic       enable,
  input  logic       auto_recal,
  input  logic       band_override,
  input  logic       trim_override,
  input  logic       band_done,
  input  logic       band_fail,
  input  logic       trim_done,
  input  logic       trim_fail,
  input  logic       lost,
  input  logic       lock,
  input  logic       restart,
  output logic       en,
  output logic       hold,
  output logic       pump,
  output logic [2:0] state,
  output logic       busy,
  output logic       band_failed,
  output logic       trim_failed,
  output logic       preset,
  output logic       band_start,
  output logic       trim_start,
  output logic       detect,
  output logic       clear_lost,
  output logic       timeout,
  output logic [7:0] recal_count
);

  localparam logic [2:0] IDLE = 3'd0;
  localparam logic [2:0] BIAS = 3'd1;
  localparam logic [2:0] PRESET = 3'd2;
  localparam logic [2:0] BAND = 3'd3;
  localparam logic [2:0] TRIM = 3'd4;
  localparam logic [2:0] SETTLE = 3'd5;
  localparam logic [2:0] DETECT = 3'd6;
  localparam logic [2:0] FAIL = 3'd7;

  logic [11:0] elapsed;
  logic band_skip;
  logic trim_skip;
  logic waiting;
  logic expired;

  // first lock within LOCK_LIMIT cycles of entering detection
  assign expired = state == DETECT && waiting && !lock && elapsed == 12'(LOCK_LIMIT - 1);

  assign busy = state != IDLE && state != DETECT && state != FAIL;
  assign preset = state == PRESET;
  assign detect = state == DETECT;
  assign clear_lost = state == IDLE || state == PRESET;

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      state <= IDLE;
      elapsed <= '0;
      en <= 1'b0;
      hold <= 1'b1;
      pump <= 1'b0;
      band_failed <= 1'b0;
      trim_failed <= 1'b0;
      band_start <= 1'b0;
      trim_start <= 1'b0;
      recal_count <= '0;
      band_skip <= 1'b0;
      trim_skip <= 1'b0;
      waiting <= 1'b0;
      timeout <= 1'b0;
    end else begin
      band_start <= 1'b0;
      trim_start <= 1'b0;
      timeout <= 1'b0;
      elapsed <= elapsed + 12'd1;

      if (!enable) begin
        state <= IDLE;
        elapsed <= '0;
        en <= 1'b0;
        hold <= 1'b1;
        pump <= 1'b0;
        band_failed <= 1'b0;
        trim_failed <= 1'b0;
        recal_count <= '0;
        waiting <= 1'b0;

      // a new multiplier invalidates the band and trim, so calibration starts again
      end else if (restart && state != IDLE && state != BIAS && state != FAIL) begin
        state <= PRESET;
        elapsed <= '0;
        hold <= 1'b1;
        pump <= 1'b0;
        waiting <= 1'b0;
      end else begin
        case (state)
          IDLE: begin
            state <= BIAS;
            elapsed <= '0;
            en <= 1'b1;
          end

          BIAS:
            if (elapsed == 12'(BIAS_CYCLES - 1)) begin
              state <= PRESET;
              elapsed <= '0;
            end

          // band and trim load from the registers while the state lasts
          // both override bits are taken here, so a write during the search acts at the next preset
          PRESET:
            if (elapsed == 12'(PRESET_CYCLES - 1)) begin
              state <= BAND;
              band_start <= !band_override;
              band_skip <= band_override;
              trim_skip <= trim_override;
            end

          BAND:
            if (band_skip || band_done) begin
              if (!band_skip && band_fail) begin
                state <= FAIL;
                band_failed <= 1'b1;
              end else begin
                state <= TRIM;
                trim_start <= !trim_skip;
              end
            end

          TRIM:
            if (trim_skip || trim_done) begin
              if (!trim_skip && trim_fail) begin
                state <= FAIL;
                trim_failed <= 1'b1;
              end else begin
                state <= SETTLE;
                elapsed <= '0;
                hold <= 1'b0;
              end
            end

          // close the loop, pumps after the hold switches have opened
          SETTLE: begin
            if (elapsed == 12'(CLOSE_CYCLES - 1)) pump <= 1'b1;
            if (elapsed == 12'(SETTLE_CYCLES - 1)) begin
              state <= DETECT;
              elapsed <= '0;
              waiting <= 1'b1;
            end
          end

          DETECT: begin
            if (lock || expired) waiting <= 1'b0;
            timeout <= expired;
            if ((lost || expired) && auto_recal) begin
              state <= PRESET;
              elapsed <= '0;
              hold <= 1'b1;
              pump <= 1'b0;
              if (recal_count != 8'hff) recal_count <= recal_count + 8'd1;
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule
