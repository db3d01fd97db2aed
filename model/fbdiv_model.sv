`timescale 1ps/1fs

module fbdiv_model (
    input  logic clk0,
    input  logic m0,
    input  logic m1,
    output logic fb
);

  real delay;
  int ratio = 14;
  int count = 0;
  logic state = 1'b0;

  initial begin
    delay = model_params::get("fb_delay") * 1.0e12;
    fb = 1'b0;
  end

  // the divide select is taken at the end of each count
  always @(posedge clk0) begin
    count = count + 1;
    if (count >= ratio) begin
      count = 0;
      ratio = 13 + int'({m1, m0});
    end
    state = (count < ratio / 2);
  end

  // clk0 rises on ck rising in the model, so fb_delay is counted from the oscillator edge
  always @(posedge state) fb <= #(delay) 1'b1;
  always @(negedge state) fb <= #(delay) 1'b0;

endmodule
