`timescale 1ps/1fs

module weiqpll_band_search #(
  parameter int WIDTH = 10,
  parameter int SHORT_WINDOW = 8,
  parameter int MIDDLE_WINDOW = 16,
  parameter int LONG_WINDOW = 56,
  parameter int TOLERANCE = 3,
  parameter int WALK = 2
) (
  input  logic             ref_clk,
  input  logic             reset_n,
  input  logic             abort,
  input  logic             load,
  input  logic [3:0]       load_code,
  input  logic             start,
  input  logic [1:0]       mult,
  output logic             measure,
  output logic [7:0]       window,
  input  logic             measured,
  input  logic [WIDTH-1:0] count,
  output logic [3:0]       band,
  output logic             done,
  output logic             fail
);

  // target counts
  // on target vdiv gives N/16 edges a reference cycle, so a window of W cycles holds (W/8)*(13 + mult),
  // a whole number when W is a multiple of 8
  logic [WIDTH-1:0] half_multiplier;
  logic [WIDTH-1:0] short_target;
  logic [WIDTH-1:0] middle_target;
  logic [WIDTH-1:0] long_target;
  logic [WIDTH-1:0] window_target;

  assign half_multiplier = WIDTH'(5'd13 + 5'(mult));
  assign short_target = WIDTH'(SHORT_WINDOW / 8) * half_multiplier;
  assign middle_target = WIDTH'(MIDDLE_WINDOW / 8) * half_multiplier;
  assign long_target = WIDTH'(LONG_WINDOW / 8) * half_multiplier;
  assign window_target = window == 8'(LONG_WINDOW) ? long_target :
                         window == 8'(MIDDLE_WINDOW) ? middle_target : short_target;

  function automatic logic [WIDTH-1:0] distance(input logic [WIDTH-1:0] value, input logic [WIDTH-1:0] target);
    return value > target ? value - target : target - value;
  endfunction

  typedef enum logic [1:0] {
    IDLE,
    STEPS,
    NEIGHBOUR
  } phase_t;

  phase_t phase;
  logic [3:0] result;
  logic result_at_target;
  logic [1:0] bit_index;
  logic [3:0] walk;
  logic [3:0] kept_code;
  logic [WIDTH-1:0] kept_count;
  logic kept_above;

  logic above;
  logic [3:0] next_result;
  logic next_at_target;
  logic at_end;
  logic neighbour_nearer;
  logic kept_beyond;
  logic neighbour_beyond;

  assign above = count > window_target;
  assign next_result = above ? result : band;
  assign next_at_target = above ? result_at_target : count == window_target;
  assign at_end = kept_above ? band == 4'd0 : band == 4'd15;
  assign neighbour_nearer = distance(count, long_target) < distance(kept_count, long_target);

  // a band between two others is never a failure, since the next band lies beyond the target; only an end band
  // that misses the target on the far side by more than the tolerance is
  function automatic logic beyond(input logic [3:0] code, input logic [WIDTH-1:0] value);
    return (code == 4'd15 && value + WIDTH'(TOLERANCE) < long_target) ||
           (code == 4'd0 && value > long_target + WIDTH'(TOLERANCE));
  endfunction

  assign kept_beyond = beyond(kept_code, kept_count);
  assign neighbour_beyond = beyond(band, count);

  // neighbour already counted in the bit 1 step
  // its short count stands in for a long window only when the neighbour lies farther from the target than the
  // last band for any count error under one edge in each window
  localparam int PRODUCT = WIDTH + 5;

  logic [3:0] middle_code;
  logic [WIDTH-1:0] middle_count;
  logic [3:0] neighbour_code;
  logic [PRODUCT-1:0] kept_distance;
  logic [PRODUCT-1:0] middle_distance;
  logic neighbour_farther;

  assign neighbour_code = above ? band - 4'd1 : band + 4'd1;
  assign kept_distance = PRODUCT'(distance(count, long_target));
  assign middle_distance = PRODUCT'(distance(middle_count, middle_target));
  assign neighbour_farther = middle_distance != '0 &&
                             (middle_distance - 1'b1) * PRODUCT'(LONG_WINDOW / 8) >
                             (kept_distance + 1'b1) * PRODUCT'(MIDDLE_WINDOW / 8);

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      phase <= IDLE;
      band <= 4'd8;
      result <= '0;
      result_at_target <= 1'b0;
      bit_index <= '0;
      walk <= '0;
      kept_code <= '0;
      kept_count <= '0;
      kept_above <= 1'b0;
      middle_code <= '0;
      middle_count <= '0;
      measure <= 1'b0;
      window <= 8'(SHORT_WINDOW);
      done <= 1'b0;
      fail <= 1'b0;
    end else begin
      measure <= 1'b0;
      done <= 1'b0;

      if (abort) begin
        phase <= IDLE;
      end else if (load) begin
        band <= load_code;
        fail <= 1'b0;
        phase <= IDLE;
      end else begin
        case (phase)
          IDLE:
            if (start) begin
              result <= '0;
              result_at_target <= 1'b0;
              bit_index <= 2'd3;
              band <= 4'b1000;
              fail <= 1'b0;
              measure <= 1'b1;
              window <= 8'(SHORT_WINDOW);
              phase <= STEPS;
            end

          // successive approximation, higher code is higher frequency
          // a short count exactly at its target may come from a band just above it, so the long window then
          // recounts that band itself and the neighbour step follows its count
          STEPS:
            if (measured) begin
              if (bit_index != 2'd0) begin
                if (bit_index == 2'd1) begin
                  middle_code <= band;
                  middle_count <= count;
                end
                result <= next_result;
                result_at_target <= next_at_target;
                band <= next_result | (bit_index == 2'd1 && next_at_target ? 4'd0 : 4'd1 << (bit_index - 2'd1));
                bit_index <= bit_index - 2'd1;
                window <= 8'(bit_index == 2'd1 ? LONG_WINDOW : bit_index == 2'd2 ? MIDDLE_WINDOW : SHORT_WINDOW);
                measure <= 1'b1;
              end else begin
                kept_code <= band;
                kept_count <= count;
                kept_above <= above;
                if (!above && band == 4'd15) begin
                  fail <= beyond(band, count);
                  done <= 1'b1;
                  phase <= IDLE;
                end else if (neighbour_code == middle_code && neighbour_farther) begin
                  fail <= beyond(band, count);
                  done <= 1'b1;
                  phase <= IDLE;
                end else begin
                  band <= neighbour_code;
                  walk <= 4'(WALK - 1);
                  window <= 8'(LONG_WINDOW);
                  measure <= 1'b1;
                  phase <= NEIGHBOUR;
                end
              end
            end

          // nearer of the last band and its neighbour on the target's side
          // two counts on one side of the target mean that a short-window decision was wrong, so the search
          // walks on towards the target, at most WALK bands in all
          NEIGHBOUR:
            if (measured) begin
              if (above == kept_above && walk != 4'd0 && !at_end) begin
                kept_code <= band;
                kept_count <= count;
                band <= kept_above ? band - 4'd1 : band + 4'd1;
                walk <= walk - 4'd1;
                measure <= 1'b1;
              end else begin
                if (neighbour_nearer) begin
                  fail <= neighbour_beyond;
                end else begin
                  band <= kept_code;
                  fail <= kept_beyond;
                end
                done <= 1'b1;
                phase <= IDLE;
              end
            end

          default:
            phase <= IDLE;
        endcase
      end
    end
  end

endmodule
