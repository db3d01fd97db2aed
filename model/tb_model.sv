`timescale 1ps/1fs

module tb_model;

  localparam real REFERENCE_PERIOD = 4000.0;
  localparam real PUMP_LEAD = 1000.0;

  string scenario;
  string out_path;
  int out;
  int mult;
  int band_choice, trim_choice;
  real vco_scale, div_scale;
  real coarse_start;
  string kinds[4] = '{"compliance", "window", "clock", "edges"};

  // direct control, used by every scenario but cold_start
  logic direct = 1'b1;
  logic tb_en = 1'b0, tb_hold = 1'b0, tb_pump = 1'b0;
  logic [3:0] tb_band = 4'd0, tb_trim = 4'd0;
  logic tb_m0 = 1'b0, tb_m1 = 1'b0;

  logic en, hold, pump, m0, m1;
  logic [3:0] band, trim;
  logic ref_clk = 1'b0;
  logic vdiv, odiv, fb, clk0;
  real coarse, fine;

  // control logic
  logic rst_n = 1'b0;
  logic reg_we = 1'b0;
  logic [2:0] reg_addr = 3'd3;
  logic [7:0] reg_wdata = 8'd0;
  logic [7:0] reg_rdata;
  logic ctrl_en, ctrl_hold, ctrl_pump, ctrl_m0, ctrl_m1, ctrl_lock;
  logic [3:0] ctrl_band, ctrl_trim;

`ifdef WEIQPLL_CTRL
  weiqpll_ctrl ctrl (
      .ref_clk  (ref_clk),
      .rst_n    (rst_n),
      .vdiv     (vdiv),
      .odiv     (odiv),
      .fb       (fb),
      .reg_we   (reg_we),
      .reg_addr (reg_addr),
      .reg_wdata(reg_wdata),
      .reg_rdata(reg_rdata),
      .en       (ctrl_en),
      .hold     (ctrl_hold),
      .pump     (ctrl_pump),
      .band     (ctrl_band),
      .trim     (ctrl_trim),
      .m0       (ctrl_m0),
      .m1       (ctrl_m1),
      .lock     (ctrl_lock)
  );
`else
  assign {ctrl_en, ctrl_hold, ctrl_pump, ctrl_m0, ctrl_m1, ctrl_lock} = 6'd0;
  assign ctrl_band = 4'd0;
  assign ctrl_trim = 4'd0;
  assign reg_rdata = 8'd0;
`endif

  assign en = direct ? tb_en : ctrl_en;
  assign hold = direct ? tb_hold : ctrl_hold;
  assign pump = direct ? tb_pump : ctrl_pump;
  assign band = direct ? tb_band : ctrl_band;
  assign trim = direct ? tb_trim : ctrl_trim;
  assign m0 = direct ? tb_m0 : ctrl_m0;
  assign m1 = direct ? tb_m1 : ctrl_m1;

  pll_model dut (
      .ref_clk  (ref_clk),
      .en       (en),
      .hold     (hold),
      .pump     (pump),
      .band     (band),
      .trim     (trim),
      .m0       (m0),
      .m1       (m1),
      .vco_scale(vco_scale),
      .div_scale(div_scale),
      .vdiv     (vdiv),
      .odiv     (odiv),
      .fb       (fb),
      .clk0     (clk0),
      .coarse   (coarse),
      .fine     (fine)
  );

  // reference edges at base + k period + shift
  logic reference_on = 1'b0;
  real reference_base;
  real reference_shift = 0.0;
  real reference_edge;
  real edge_shift;
  logic recording = 1'b0;

  initial begin
    wait (reference_on);
    reference_edge = reference_base;
    forever begin
      edge_shift = reference_shift;
      #(reference_edge + edge_shift - $realtime);
      ref_clk = 1'b1;
      if (recording) $fdisplay(out, "ref %.6f %.6f", $realtime, edge_shift);
      #(REFERENCE_PERIOD / 2.0);
      ref_clk = 1'b0;
      reference_edge += REFERENCE_PERIOD;
    end
  end

  always @(posedge fb) if (recording) $fdisplay(out, "fb %.6f %.6f %.6f %.6f", $realtime, coarse, fine, dut.vmid);

  // one feedback edge in each reference period, counted between the half-period points
  logic checking = 1'b0;
  logic window_open = 1'b0;
  int fb_count = 0;

  always @(posedge fb) fb_count++;

  always @(posedge ref_clk) begin
    #(REFERENCE_PERIOD / 2.0);
    if (checking && window_open && fb_count != 1)
      model_params::fail("edges", $sformatf("%0d feedback edges in the reference period before %.1f ps", fb_count,
                                            $realtime));
    window_open = checking;
    fb_count = 0;
  end

  function automatic real magnitude(real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real tuning(int index, real coarse_volts);
    real dc = coarse_volts - model_params::get("vmid");
    return model_params::entry("osc_f", index) + model_params::entry("osc_kc", index) * dc
        + model_params::entry("osc_kc2", index) * dc * dc;
  endfunction

  // the band whose vmid frequency lies nearest the target
  function automatic int nearest_band(real target);
    int best = -1;
    real best_distance = 0.0;
    for (int index = 0; index < 16; index++)
      if (model_params::has_entry("osc_f", index)) begin
        real distance = magnitude(model_params::entry("osc_f", index) - target);
        if (best < 0 || distance < best_distance) begin
          best = index;
          best_distance = distance;
        end
      end
    if (best < 0) $fatal(1, "the parameter file holds no oscillator band");
    return best;
  endfunction

  // a trim whose window holds the target, nearest its centre
  function automatic int centred_trim(real target);
    int best = -1;
    real best_distance = 0.0;
    for (int index = 0; index < 16; index++)
      if (model_params::has_entry("div_flo", index)) begin
        real low = model_params::entry("div_flo", index) * div_scale;
        real high = model_params::entry("div_fhi", index) * div_scale;
        real distance = magnitude(target - 0.5 * (low + high));
        if (target < low || target > high) distance += 1.0e12;
        if (best < 0 || distance < best_distance) begin
          best = index;
          best_distance = distance;
        end
      end
    if (best < 0) $fatal(1, "the parameter file holds no divider trim");
    return best;
  endfunction

  task automatic set_mult();
    if (mult != 26 && mult != 28 && mult != 30 && mult != 32) $fatal(1, "mult %0d is not 26, 28, 30 or 32", mult);
    {tb_m1, tb_m0} = 2'(mult / 2 - 13);
  endtask

  // feedback edge two periods after two measured ones, exact with the controls held
  task automatic predict_feedback(output real target);
    real first, second;
    @(posedge fb);
    first = $realtime;
    @(posedge fb);
    second = $realtime;
    target = second + 2.0 * (second - first);
  endtask

  task automatic wait_quiet();
    wait (dut.ready === 1'b1);
    #(20.0 * model_params::get("rp") * model_params::get("crip") * 1.0e12);
  endtask

  task automatic closed_loop();
    real target, settle, record, step;
    real lock_frequency;
    if (!$value$plusargs("coarse0=%f", coarse_start)) $fatal(1, "closed_loop needs +coarse0=V");
    if (!$value$plusargs("settle_ns=%f", settle)) settle = 1000.0;
    if (!$value$plusargs("record_ns=%f", record)) record = 4000.0;
    if (!$value$plusargs("step_ps=%f", step)) $fatal(1, "closed_loop needs +step_ps=PS");
    lock_frequency = mult * 1.0e12 / REFERENCE_PERIOD;
    if (band_choice < 0) band_choice = nearest_band(lock_frequency);
    vco_scale = lock_frequency / tuning(band_choice, coarse_start);
    if (trim_choice < 0) trim_choice = centred_trim(lock_frequency);
    tb_band = 4'(band_choice);
    tb_trim = 4'(trim_choice);
    set_mult();
    $fdisplay(out, "band %0d", band_choice);
    $fdisplay(out, "trim %0d", trim_choice);
    $fdisplay(out, "vco_scale %.12f", vco_scale);

    // start in lock
    tb_en = 1'b1;
    wait_quiet();
    predict_feedback(target);
    reference_base = target - REFERENCE_PERIOD;
    reference_on = 1'b1;
    #(target - PUMP_LEAD - $realtime);
    tb_pump = 1'b1;
    checking = 1'b1;
    recording = 1'b1;
    $fdisplay(out, "mark %.6f", target);

    // phase step after settling
    #(target + settle * 1000.0 - $realtime);
    reference_shift = step;
    #(record * 1000.0);
  endtask

  task automatic phase_step();
    real target, drift, step;
    real free_frequency;
    int edges;
    if (band_choice < 0 || trim_choice < 0) $fatal(1, "phase_step needs +band and +trim");
    if (!$value$plusargs("coarse0=%f", coarse_start)) $fatal(1, "phase_step needs +coarse0=V");
    if (!$test$plusargs("fine0=")) $fatal(1, "phase_step needs +fine0=V");
    if (!$value$plusargs("drift_ps=%f", drift)) $fatal(1, "phase_step needs +drift_ps=PS");
    if (!$value$plusargs("step_ps=%f", step)) $fatal(1, "phase_step needs +step_ps=PS");
    if (!$value$plusargs("edges=%d", edges)) edges = 10;

    // the fine node has relaxed to vmid by the first edge, so the drift is set at fine = vmid
    free_frequency = mult * 1.0e12 / (REFERENCE_PERIOD + drift);
    vco_scale = free_frequency / tuning(band_choice, coarse_start);
    tb_band = 4'(band_choice);
    tb_trim = 4'(trim_choice);
    set_mult();
    $fdisplay(out, "band %0d", band_choice);
    $fdisplay(out, "trim %0d", trim_choice);
    $fdisplay(out, "vco_scale %.12f", vco_scale);

    // feedback ahead by step at the first edge, pumps on a little before it
    tb_en = 1'b1;
    wait_quiet();
    predict_feedback(target);
    reference_base = target + step - REFERENCE_PERIOD;
    reference_on = 1'b1;
    #(target - PUMP_LEAD - $realtime);
    tb_pump = 1'b1;
    checking = 1'b1;
    recording = 1'b1;
    $fdisplay(out, "mark %.6f", target + step);
    #(target + step + edges * REFERENCE_PERIOD + REFERENCE_PERIOD / 2.0 - $realtime);
  endtask

  task automatic write_register(logic [2:0] address, logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    @(posedge ref_clk);
    $fdisplay(out, "write %.6f %0d %0d", $realtime, address, data);
    @(negedge ref_clk);
    reg_we = 1'b0;
    reg_addr = 3'd3;
  endtask

  task automatic cold_start();
    real stop;
    logic auto_recal;
`ifndef WEIQPLL_CTRL
    $fatal(1, "cold_start needs the control logic, and this binary was built without it");
`endif
    if (!$value$plusargs("stop_ns=%f", stop)) stop = 6000.0;
    if (!$value$plusargs("auto_recal=%d", auto_recal)) auto_recal = 1'b1;
    direct = 1'b0;
    reference_base = 1000.0;
    reference_on = 1'b1;
    recording = 1'b1;

    // reset, then enable
    repeat (4) @(posedge ref_clk);
    @(negedge ref_clk);
    rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);
    write_register(3'd0, {4'd0, 2'(mult / 2 - 13), auto_recal, 1'b1});
    $fdisplay(out, "enable %.6f", $realtime - REFERENCE_PERIOD / 2.0);
    if ($test$plusargs("vco_scale_end="))
      fork
        drift_after_lock();
      join_none
    #(stop * 1000.0 - $realtime);
  endtask

  // oscillator drift once locked, one step a reference period
  task automatic drift_after_lock();
    real start_scale = vco_scale, end_scale, ramp;
    int steps;
    void'($value$plusargs("vco_scale_end=%f", end_scale));
    if (!$value$plusargs("ramp_ns=%f", ramp)) $fatal(1, "a drift after lock needs +ramp_ns=NS");
    wait (ctrl_lock === 1'b1);
    $fdisplay(out, "ramp %.6f", $realtime);
    steps = int'(ramp * 1000.0 / REFERENCE_PERIOD);
    for (int step = 1; step <= steps; step++) begin
      @(posedge ref_clk);
      vco_scale = start_scale + (end_scale - start_scale) * real'(step) / real'(steps);
    end
  endtask

  // logic state at every reference edge, and feedback checks while lock is reported
  always @(negedge ref_clk)
    if (!direct) begin
      $fdisplay(out, "state %.6f %0d %0d %0d %0d %0d %0d %0d %0d", $realtime, reg_rdata[7:5], ctrl_band, ctrl_trim,
                ctrl_lock, ctrl_en, ctrl_hold, ctrl_pump, reg_rdata);
      checking = (ctrl_lock === 1'b1);
    end

  initial begin
    real limit;
    if (!$value$plusargs("scenario=%s", scenario)) $fatal(1, "no scenario: give +scenario=NAME");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "no result file: give +out=PATH");
    if (!$value$plusargs("mult=%d", mult)) mult = 28;
    if (!$value$plusargs("band=%d", band_choice)) band_choice = -1;
    if (!$value$plusargs("trim=%d", trim_choice)) trim_choice = -1;
    if (!$value$plusargs("vco_scale=%f", vco_scale)) vco_scale = 1.0;
    if (!$value$plusargs("div_scale=%f", div_scale)) div_scale = 1.0;
    out = $fopen(out_path, "w");
    if (out == 0) $fatal(1, "cannot write %s", out_path);
    model_params::report = out;
    $fdisplay(out, "scenario %s", scenario);
    $fdisplay(out, "mult %0d", mult);

    // a scenario that waits for an edge that never comes must still end
    if (!$value$plusargs("limit_ns=%f", limit)) limit = 200000.0;
    fork
      begin
        #(limit * 1000.0);
        $fatal(1, "%s did not finish within %.0f ns of simulated time", scenario, limit);
      end
    join_none

    case (scenario)
      "closed_loop": closed_loop();
      "phase_step": phase_step();
      "cold_start": cold_start();
      default: $fatal(1, "unknown scenario %s", scenario);
    endcase

    foreach (kinds[index]) $fdisplay(out, "errors %s %0d", kinds[index], model_params::count(kinds[index]));
    $fdisplay(out, "end %.6f", $realtime);
    $fclose(out);
    $finish;
  end

endmodule
