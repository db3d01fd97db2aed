`timescale 1ps/1fs

module pre_model (
    input  logic ck,
    input  logic clk180,
    output logic vdiv,
    output logic odiv
);

  real delay;
  int ck_count = 0;
  int clk180_count = 0;
  logic vdiv_state = 1'b0;
  logic odiv_state = 1'b0;

  initial begin
    delay = model_params::get("pre_delay") * 1.0e12;
    vdiv = 1'b0;
    odiv = 1'b0;
  end

  // ck / 16
  always @(posedge ck) begin
    ck_count = ck_count + 1;
    if (ck_count == 8) begin
      ck_count = 0;
      vdiv_state = ~vdiv_state;
    end
  end

  // clk180 / 8
  always @(posedge clk180) begin
    clk180_count = clk180_count + 1;
    if (clk180_count == 4) begin
      clk180_count = 0;
      odiv_state = ~odiv_state;
    end
  end

  always @(posedge vdiv_state) vdiv <= #(delay) 1'b1;
  always @(negedge vdiv_state) vdiv <= #(delay) 1'b0;
  always @(posedge odiv_state) odiv <= #(delay) 1'b1;
  always @(negedge odiv_state) odiv <= #(delay) 1'b0;

endmodule
