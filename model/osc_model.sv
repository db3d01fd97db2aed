`timescale 1ps/1fs

module osc_model (
    input  logic       ready,
    input  logic [3:0] band,
    input  real        coarse,
    input  real        fine,
    input  real        previous_update,
    input  real        vco_scale,
    output logic       ck
);

  real vmid;
  real f0, kc, kc2, kf, kfc, kfc2;
  real frequency;
  logic [3:0] loaded_band;

  // controls linear between the filter's updates, phase integrated exactly under them
  // the filter publishes only changes, so a control is held from its last change until the update before this one
  real phase;
  real next_edge;
  real update_time;
  real coarse_seen, fine_seen, scale_seen;
  real due;

  // timers run out rather than being killed, because a killed waiter stays queued in Verilator until it fires
  event edge_due;
  real scheduled = -1.0;

  function automatic real tuning();
    real dc = coarse - vmid;
    real df = fine - vmid;
    return vco_scale * (f0 + kc * dc + kc2 * dc * dc + (kf + kfc * dc + kfc2 * dc * dc) * df);
  endfunction

  task automatic load_band();
    f0 = model_params::entry("osc_f", int'(band));
    kc = model_params::entry("osc_kc", int'(band));
    kc2 = model_params::entry("osc_kc2", int'(band));
    kf = model_params::entry("osc_kf", int'(band));
    // files written before Kf was measured at the coarse ends give a Kf that ignores coarse
    kfc = 0.0;
    kfc2 = 0.0;
    if (model_params::has_entry("osc_kfc", int'(band)) || model_params::has_entry("osc_kfc2", int'(band))) begin
      kfc = model_params::entry("osc_kfc", int'(band));
      kfc2 = model_params::entry("osc_kfc2", int'(band));
    end
    loaded_band = band;
  endtask

  // plausible range
  task automatic check_frequency();
    if (!(frequency > 0.5 * vco_scale * f0 && frequency < 2.0 * vco_scale * f0)) begin
      model_params::fail("clock", $sformatf("oscillator at %.4g Hz in band %0d, outside half to twice its %.4g Hz",
                                            frequency, band, vco_scale * f0));
      if (frequency < 0.01 * vco_scale * f0) frequency = 0.01 * vco_scale * f0;
    end
  endtask

  task automatic update();
    real updated;
    real knee = update_time;
    if (band !== loaded_band) load_band();
    updated = tuning();
    if (coarse != coarse_seen || fine != fine_seen) begin
      if (previous_update > knee) knee = previous_update;
      if (knee > $realtime) knee = $realtime;
    end else begin
      knee = $realtime;
    end
    phase += (frequency * (knee - update_time) + 0.5 * (frequency + updated) * ($realtime - knee)) * 1.0e-12;
    frequency = updated;
    check_frequency();
    update_time = $realtime;
    coarse_seen = coarse;
    fine_seen = fine;
    scale_seen = vco_scale;
  endtask

  // first edge late by this many ck cycles, to place the prescaler's edges among the reference edges
  real start_cycles = 0.0;

  initial begin
    vmid = model_params::get("vmid");
    void'($value$plusargs("osc_start=%f", start_cycles));
    ck = 1'b0;
    frequency = 0.0;

    forever begin
      wait (ready === 1'b1);
      load_band();
      frequency = tuning();
      check_frequency();
      phase = -start_cycles;
      next_edge = 0.5;
      update_time = $realtime;
      coarse_seen = coarse;
      fine_seen = fine;
      scale_seen = vco_scale;

      while (ready === 1'b1) begin
        if (coarse != coarse_seen || fine != fine_seen || vco_scale != scale_seen || band !== loaded_band) update();
        due = update_time + (next_edge - phase) / frequency * 1.0e12;

        // edge due within a femtosecond
        if (due <= $realtime + 0.001) begin
          ck = ~ck;
          next_edge += 0.5;
          continue;
        end

        if (due != scheduled) begin
          scheduled = due;
          fork
            begin
              #(due - $realtime);
              ->edge_due;
            end
          join_none
        end
        @(coarse, fine, vco_scale, band, ready, edge_due);
      end

      ck = 1'b0;
      frequency = 0.0;
    end
  end

endmodule
