`timescale 1ps/1fs

module pll_model (
    input  logic       ref_clk,
    input  logic       en,
    input  logic       hold,
    input  logic       pump,
    input  logic [3:0] band,
    input  logic [3:0] trim,
    input  logic       m0,
    input  logic       m1,
    input  real        vco_scale,
    input  real        div_scale,
    output logic       vdiv,
    output logic       odiv,
    output logic       fb,
    output logic       clk0,
    output real        coarse,
    output real        fine
);

  real vmid;
  logic ready;
  logic ck;
  logic i, q, ib, qb;
  logic up, dn;
  real iprop, iint;
  real previous_update;
  logic clk180;

  bias_model bias (
      .en   (en),
      .vmid (vmid),
      .ready(ready)
  );

  pfd_model detector (
      .ref_clk(ref_clk),
      .fb     (fb),
      .up     (up),
      .dn     (dn)
  );

  pump_model pumps (
      .pump (pump),
      .up   (up),
      .dn   (dn),
      .iprop(iprop),
      .iint (iint)
  );

  lpf_model filter (
      .iprop          (iprop),
      .iint           (iint),
      .vmid           (vmid),
      .hold           (hold),
      .pump           (pump),
      .fine           (fine),
      .coarse         (coarse),
      .previous_update(previous_update)
  );

  osc_model oscillator (
      .ready          (ready),
      .band           (band),
      .coarse         (coarse),
      .fine           (fine),
      .previous_update(previous_update),
      .vco_scale      (vco_scale),
      .ck             (ck)
  );

  div_model divider (
      .ready      (ready),
      .ck         (ck),
      .trim       (trim),
      .div_scale  (div_scale),
      .loop_closed(pump === 1'b1 && hold !== 1'b1),
      .i          (i),
      .q          (q),
      .ib         (ib),
      .qb         (qb)
  );

  // the converters and drivers add no delay, because fb_delay and pre_delay cover the whole paths
  assign clk0 = i;
  assign clk180 = ib;

  pre_model prescalers (
      .ck    (ck),
      .clk180(clk180),
      .vdiv  (vdiv),
      .odiv  (odiv)
  );

  fbdiv_model feedback (
      .clk0(clk0),
      .m0  (m0),
      .m1  (m1),
      .fb  (fb)
  );

endmodule
