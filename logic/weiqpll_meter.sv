`timescale 1ps/1fs

module weiqpll_meter #(
  parameter int WIDTH = 10
) (
  input  logic             ref_clk,
  input  logic             reset_n,
  input  logic             abort,
  input  logic             start,
  input  logic [7:0]       settle,
  input  logic [7:0]       window,
  input  logic [WIDTH-1:0] vdiv_count,
  input  logic [WIDTH-1:0] odiv_count,
  output logic             done,
  output logic [WIDTH-1:0] vdiv_delta,
  output logic [WIDTH-1:0] odiv_delta
);

  typedef enum logic [1:0] {
    IDLE,
    SETTLING,
    COUNTING
  } phase_t;

  phase_t phase;
  logic [7:0] timer;
  logic [7:0] length;
  logic [WIDTH-1:0] vdiv_start;
  logic [WIDTH-1:0] odiv_start;

  // counts of the window, valid in the cycle that done is high
  assign done = phase == COUNTING && timer == 8'd0;
  assign vdiv_delta = vdiv_count - vdiv_start;
  assign odiv_delta = odiv_count - odiv_start;

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      phase <= IDLE;
      timer <= '0;
      length <= '0;
      vdiv_start <= '0;
      odiv_start <= '0;
    end else begin
      if (abort) begin
        phase <= IDLE;
      end else begin
        case (phase)
          IDLE:
            if (start) begin
              timer <= settle;
              length <= window;
              phase <= SETTLING;
            end

          SETTLING:
            if (timer == 8'd0) begin
              vdiv_start <= vdiv_count;
              odiv_start <= odiv_count;
              timer <= length - 8'd1;
              phase <= COUNTING;
            end else begin
              timer <= timer - 8'd1;
            end

          COUNTING:
            if (timer == 8'd0) begin
              phase <= IDLE;
            end else begin
              timer <= timer - 8'd1;
            end

          default:
            phase <= IDLE;
        endcase
      end
    end
  end

endmodule
