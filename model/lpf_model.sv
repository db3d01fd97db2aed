`timescale 1ps/1fs

module lpf_model #(
    parameter real TICK = 100.0
) (
    input  real  iprop,
    input  real  iint,
    input  real  vmid,
    input  logic hold,
    input  logic pump,
    output real  fine,
    output real  coarse,
    output real  previous_update
);

  real rp, crip, cint, vdd, comp_low, comp_high;

  // hold switches are ideal ties to vmid unless the file gives their resistance
  real hold_r_fine, hold_r_coarse;
  logic ideal_hold_fine, ideal_hold_coarse;

  // inputs of the segment being integrated
  real segment_iprop, segment_iint, segment_vmid;
  logic segment_hold;
  real segment_start;
  real tick;

  event timer;

  logic fine_outside = 1'b0;
  logic coarse_outside = 1'b0;

  // exact solution of crip dV/dt = I - (V - vm)/rp - hold (V - vm)/r over dt, inputs constant
  function automatic real settle_fine(real value, real dt);
    real conductance = 1.0 / rp;
    real target;
    if (segment_hold === 1'b1) begin
      if (ideal_hold_fine) return segment_vmid;
      conductance += 1.0 / hold_r_fine;
    end
    target = segment_vmid + segment_iprop / conductance;
    return target + (value - target) * $exp(-dt * conductance / crip);
  endfunction

  function automatic real settle_coarse(real value, real dt);
    real target;
    if (segment_hold === 1'b1) begin
      if (ideal_hold_coarse) return segment_vmid;
      target = segment_vmid + segment_iint * hold_r_coarse;
      return target + (value - target) * $exp(-dt / (hold_r_coarse * cint));
    end
    return value + segment_iint * dt / cint;
  endfunction

  // a pump stalls at the rails
  function automatic real rails(real value);
    if (value < 0.0) return 0.0;
    if (value > vdd) return vdd;
    return value;
  endfunction

  task automatic check_compliance();
    logic fine_out = fine < comp_low || fine > comp_high;
    logic coarse_out = coarse < comp_low || coarse > comp_high;
    if (pump === 1'b1 && fine_out && !fine_outside)
      model_params::fail("compliance", $sformatf("fine at %.4f V, outside %.3f to %.3f V with the pump on",
                                                 fine, comp_low, comp_high));
    if (pump === 1'b1 && coarse_out && !coarse_outside)
      model_params::fail("compliance", $sformatf("coarse at %.4f V, outside %.3f to %.3f V with the pump on",
                                                 coarse, comp_low, comp_high));
    fine_outside = pump === 1'b1 && fine_out;
    coarse_outside = pump === 1'b1 && coarse_out;
  endtask

  task automatic start_segment();
    segment_iprop = iprop;
    segment_iint = iint;
    segment_vmid = vmid;
    segment_hold = hold;
    segment_start = $realtime;
  endtask

  initial begin
    real dt;
    rp = model_params::get("rp");
    crip = model_params::get("crip");
    cint = model_params::get("cint");
    vdd = model_params::get("vdd");
    comp_low = model_params::get("comp_low");
    comp_high = model_params::get("comp_high");
    ideal_hold_fine = !model_params::has("hold_r_fine");
    ideal_hold_coarse = !model_params::has("hold_r_coarse");
    if (!ideal_hold_fine) hold_r_fine = model_params::get("hold_r_fine");
    if (!ideal_hold_coarse) hold_r_coarse = model_params::get("hold_r_coarse");
    if (!$value$plusargs("tick_ps=%f", tick)) tick = TICK;
    if (!(tick > 0.0)) $fatal(1, "the filter tick must be positive, not %g ps", tick);
    if (!$value$plusargs("fine0=%f", fine)) fine = 0.0;
    if (!$value$plusargs("coarse0=%f", coarse)) coarse = 0.0;
    start_segment();
    previous_update = $realtime;

    // bounded tick
    fork
      forever begin
        #(tick);
        ->timer;
      end
    join_none

    forever begin
      @(iprop, iint, vmid, hold, pump, timer);

      dt = ($realtime - segment_start) * 1.0e-12;
      previous_update = segment_start;
      fine = rails(settle_fine(fine, dt));
      coarse = rails(settle_coarse(coarse, dt));
      start_segment();
      check_compliance();
    end
  end

endmodule
