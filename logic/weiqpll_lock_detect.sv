`timescale 1ps/1fs

module weiqpll_lock_detect #(
  parameter int WIDTH = 8,
  parameter int WINDOW = 32,
  parameter int LOCK_WINDOWS = 4
) (
  input  logic             ref_clk,
  input  logic             reset_n,
  input  logic [WIDTH-1:0] fb_gray,
  input  logic             run,
  input  logic             clear,
  output logic             lock,
  output logic             lost
);

  localparam int TIMER_BITS = $clog2(WINDOW);

  // feedback count on the falling edge
  // in lock the feedback edge lands on the reference's rising edge, so the count is sampled half a
  // period away from it, where every bit has settled
  logic [WIDTH-1:0] fb_meta;
  logic [WIDTH-1:0] fb_sync;

  always_ff @(negedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      fb_meta <= '0;
      fb_sync <= '0;
    end else begin
      fb_meta <= fb_gray;
      fb_sync <= fb_meta;
    end
  end

  logic [WIDTH-1:0] fb_binary;

  always_comb begin
    for (int bit_index = 0; bit_index < WIDTH; bit_index++)
      fb_binary[bit_index] = ^(fb_sync >> bit_index);
  end

  // windows of WINDOW reference cycles
  logic [TIMER_BITS-1:0] timer;
  logic primed;
  logic [WIDTH-1:0] fb_count;
  logic [WIDTH-1:0] window_start;
  logic [2:0] exact_windows;
  logic exact;

  assign exact = fb_count - window_start == WIDTH'(WINDOW);

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      fb_count <= '0;
      timer <= '0;
      primed <= 1'b0;
      window_start <= '0;
      exact_windows <= '0;
      lock <= 1'b0;
      lost <= 1'b0;
    end else begin
      fb_count <= fb_binary;

      if (!run) begin
        timer <= '0;
        primed <= 1'b0;
        exact_windows <= '0;
        lock <= 1'b0;
      end else begin
        timer <= timer + 1'b1;
        if (timer == '0) begin
          window_start <= fb_count;
          primed <= 1'b1;
          if (primed) begin
            if (!exact) begin
              exact_windows <= '0;
              if (lock) begin
                lock <= 1'b0;
                lost <= 1'b1;
              end
            end else if (!lock && !lost) begin
              if (exact_windows == 3'(LOCK_WINDOWS - 1)) lock <= 1'b1;
              else exact_windows <= exact_windows + 3'd1;
            end
          end
        end
      end

      if (clear) lost <= 1'b0;
    end
  end

endmodule
