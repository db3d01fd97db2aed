`timescale 1ps/1fs

module pfd_model (
    input  logic ref_clk,
    input  logic fb,
    output logic up,
    output logic dn
);

  real delay;
  real reset_width;

  // a flop is set while it has seen more edges than the resets have absorbed
  // edges during a pending reset are absorbed with it, as the flops are held in reset then
  int ref_edges = 0;
  int fb_edges = 0;
  int ref_absorbed = 0;
  int fb_absorbed = 0;
  logic up_state, dn_state;

  initial begin
    delay = model_params::get("pfd_delay") * 1.0e12;
    reset_width = model_params::get("pfd_reset") * 1.0e12;
    up = 1'b0;
    dn = 1'b0;
  end

  always @(posedge ref_clk) ref_edges++;
  always @(posedge fb) fb_edges++;

  assign up_state = ref_edges != ref_absorbed;
  assign dn_state = fb_edges != fb_absorbed;

  always @(posedge (up_state && dn_state)) begin
    #(reset_width);
    ref_absorbed = ref_edges;
    fb_absorbed = fb_edges;
  end

  always @(posedge up_state) up <= #(delay) 1'b1;
  always @(negedge up_state) up <= #(delay) 1'b0;
  always @(posedge dn_state) dn <= #(delay) 1'b1;
  always @(negedge dn_state) dn <= #(delay) 1'b0;

endmodule
