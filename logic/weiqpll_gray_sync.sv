`timescale 1ps/1fs

module weiqpll_gray_sync #(
  parameter int WIDTH = 10
) (
  input  logic             ref_clk,
  input  logic             reset_n,
  input  logic [WIDTH-1:0] gray,
  output logic [WIDTH-1:0] binary
);

  logic [WIDTH-1:0] gray_meta;
  logic [WIDTH-1:0] gray_sync;

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
    end
  end

  always_comb begin
    for (int bit_index = 0; bit_index < WIDTH; bit_index++)
      binary[bit_index] = ^(gray_sync >> bit_index);
  end

endmodule
