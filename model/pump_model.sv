`timescale 1ps/1fs

module pump_model (
    input  logic pump,
    input  logic up,
    input  logic dn,
    output real  iprop,
    output real  iint
);

  real ip_up, ip_dn, ii_up, ii_dn;

  initial begin
    ip_up = model_params::get("ip_up");
    ip_dn = model_params::get("ip_dn");
    ii_up = model_params::get("ii_up");
    ii_dn = model_params::get("ii_dn");
  end

  // the steered currents reach the filter only while pump is high
  assign iprop = (pump === 1'b1) ? (up === 1'b1 ? ip_up : 0.0) - (dn === 1'b1 ? ip_dn : 0.0) : 0.0;
  assign iint = (pump === 1'b1) ? (up === 1'b1 ? ii_up : 0.0) - (dn === 1'b1 ? ii_dn : 0.0) : 0.0;

endmodule
