`timescale 1ps/1fs

module weiqpll_trim_cal #(
  parameter int WIDTH = 10,
  parameter int FULL_WIDTH = 12,
  parameter int MIN_COUNT = 16
) (
  input  logic             ref_clk,
  input  logic             reset_n,
  input  logic             abort,
  input  logic             load,
  input  logic [3:0]       load_code,
  input  logic             start,
  output logic             measure,
  input  logic             measured,
  input  logic [WIDTH-1:0] vdiv_count,
  input  logic [WIDTH-1:0] odiv_count,
  output logic [3:0]       trim,
  output logic             done,
  output logic             fail
);

  localparam logic signed [5:0] HALF_WIDTH = 6'(FULL_WIDTH / 2);

  typedef enum logic [1:0] {
    IDLE,
    FIND,
    EDGES
  } phase_t;

  // bounds hold -1 and 16 for codes beyond the range
  phase_t phase;
  logic signed [5:0] low_fail;
  logic signed [5:0] low_pass;
  logic signed [5:0] high_pass;
  logic signed [5:0] high_fail;
  logic signed [5:0] probe;

  // odiv against vdiv
  logic signed [WIDTH:0] difference;
  logic divides;
  logic fast;

  assign difference = $signed({1'b0, odiv_count}) - $signed({1'b0, vdiv_count});
  assign divides = difference >= -(WIDTH+1)'(1) && difference <= (WIDTH+1)'(1) &&
                   vdiv_count >= WIDTH'(MIN_COUNT) && odiv_count >= WIDTH'(MIN_COUNT);
  assign fast = difference > (WIDTH+1)'(1);

  // next bounds and the next step
  // each edge search tries the end of the range first, because the divider's window usually runs past it
  logic signed [5:0] next_low_fail;
  logic signed [5:0] next_low_pass;
  logic signed [5:0] next_high_pass;
  logic signed [5:0] next_high_fail;
  logic signed [5:0] next_probe;
  logic signed [5:0] centre;
  logic low_known;
  logic high_known;
  logic next_measure;
  logic next_fail;

  always_comb begin
    next_low_fail = low_fail;
    next_low_pass = low_pass;
    next_high_pass = high_pass;
    next_high_fail = high_fail;

    // a divider running fast needs a higher code
    if (phase == FIND) begin
      if (divides) begin
        next_low_pass = probe;
        next_high_pass = probe;
      end else if (fast) begin
        next_low_fail = probe;
      end else begin
        next_high_fail = probe;
      end
    end else if (probe < low_pass) begin
      if (divides) next_low_pass = probe;
      else next_low_fail = probe;
    end else begin
      if (divides) next_high_pass = probe;
      else next_high_fail = probe;
    end

    // lone-edge rule: half a full window from the edge that was found
    // with both ends open the top end stands in for the upper edge, the one that moves with corner and frequency
    if (next_low_pass != 6'sd0 && next_high_pass != 6'sd15) centre = (next_low_pass + next_high_pass) >>> 1;
    else if (next_low_pass == 6'sd0) centre = next_high_pass > HALF_WIDTH ? next_high_pass - HALF_WIDTH : 6'sd0;
    else centre = next_low_pass + HALF_WIDTH < 6'sd15 ? next_low_pass + HALF_WIDTH : 6'sd15;

    // an edge that the code no longer depends on is left unresolved, as the lone-edge rule clips to the range
    low_known = next_low_pass - next_low_fail <= 6'sd1 ||
                (next_high_pass == 6'sd15 && next_low_fail + 6'sd1 + HALF_WIDTH >= 6'sd15);
    high_known = next_high_fail - next_high_pass <= 6'sd1 ||
                 (next_low_pass == 6'sd0 && next_high_fail - 6'sd1 <= HALF_WIDTH);

    next_measure = 1'b1;
    next_fail = 1'b0;
    if (phase == FIND && !divides) begin
      next_probe = (next_low_fail + next_high_fail) >>> 1;
      if (next_high_fail - next_low_fail <= 6'sd1) begin
        next_measure = 1'b0;
        next_fail = 1'b1;
      end
    end else if (!low_known) begin
      next_probe = next_low_fail == -6'sd1 ? 6'sd0 : (next_low_fail + next_low_pass) >>> 1;
    end else if (!high_known) begin
      next_probe = next_high_fail == 6'sd16 ? 6'sd15 : (next_high_pass + next_high_fail) >>> 1;
    end else begin
      next_probe = centre;
      next_measure = 1'b0;
    end
  end

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      phase <= IDLE;
      trim <= 4'd8;
      low_fail <= -6'sd1;
      low_pass <= 6'sd0;
      high_pass <= 6'sd0;
      high_fail <= 6'sd16;
      probe <= 6'sd0;
      measure <= 1'b0;
      done <= 1'b0;
      fail <= 1'b0;
    end else begin
      measure <= 1'b0;
      done <= 1'b0;

      if (abort) begin
        phase <= IDLE;
      end else if (load) begin
        trim <= load_code;
        fail <= 1'b0;
        phase <= IDLE;
      end else begin
        case (phase)
          IDLE:
            if (start) begin
              low_fail <= -6'sd1;
              high_fail <= 6'sd16;
              probe <= 6'sd0;
              trim <= 4'd0;
              fail <= 1'b0;
              measure <= 1'b1;
              phase <= FIND;
            end

          FIND, EDGES:
            if (measured) begin
              low_fail <= next_low_fail;
              low_pass <= next_low_pass;
              high_pass <= next_high_pass;
              high_fail <= next_high_fail;
              if (phase == FIND && divides) phase <= EDGES;
              if (next_measure) begin
                probe <= next_probe;
                trim <= next_probe[3:0];
                measure <= 1'b1;
              end else begin
                if (!next_fail) trim <= next_probe[3:0];
                fail <= next_fail;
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
