`timescale 1ps/1fs

module weiqpll_gray_counter #(
  parameter int WIDTH = 10
) (
  input  logic             clock,
  input  logic             rst_n,
  output logic [WIDTH-1:0] gray
);

  // reset release
  // counting starts two edges after rst_n rises, so no counter flop changes on the edge that releases it
  logic [1:0] release_pipe;

  always_ff @(posedge clock or negedge rst_n) begin
    if (!rst_n) release_pipe <= 2'b00;
    else release_pipe <= {release_pipe[0], 1'b1};
  end

  // count
  logic [WIDTH-1:0] binary;
  logic [WIDTH-1:0] binary_next;

  assign binary_next = binary + 1'b1;

  always_ff @(posedge clock or negedge rst_n) begin
    if (!rst_n) begin
      binary <= '0;
      gray <= '0;
    end else if (release_pipe[1]) begin
      binary <= binary_next;
      gray <= binary_next ^ (binary_next >> 1);
    end
  end

endmodule
