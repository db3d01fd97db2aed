`timescale 1ps/1fs

module logic_tb;

  localparam real PERIOD = 4000.0;
  localparam real SETTLED_PS = 10.0;
  localparam real LOCK_TIME_US = 3.0;

  // case settings
  string name = "case";
  string kind = "cold";
  string expect_fail = "band_fail";
  int mult = 28;
  int auto_recal = 1;
  int band_override = -1;
  int trim_override = -1;
  int seed = 1;
  real jitter_ps = 1.0;
  real start_scale = 1.0;
  real end_scale = 1.0;
  real ramp_us = 40.0;
  real hold_us = 2.0;
  real limit_us = 10.0;
  int event_state = -1;
  real slip_target = 0.01;
  logic [15:0] band_ok = 16'hffff;
  logic [15:0] trim_ok = 16'hffff;
  logic [15:0] band_ok_after = 16'hffff;
  logic [15:0] trim_ok_after = 16'hffff;
  int mult_after = 30;
  int event_offset = 8;
  int event_address = 1;
  int event_value = 0;
  int cut_fb = 0;
  int dead_prescaler = 0;

  // design
  logic ref_clk = 1'b0;
  logic rst_n = 1'b0;
  logic reg_we = 1'b0;
  logic [2:0] reg_addr = 3'd3;
  logic [7:0] reg_wdata = 8'd0;
  logic [7:0] reg_rdata;
  logic en, hold, pump, m0, m1, lock;
  logic [3:0] band, trim;
  logic vdiv, odiv, fb, clk0;
  real vco_scale = 1.0;
  real div_scale = 1.0;
  real coarse, fine;

  // With coarse at its limit the fine path alone holds lock, and the loop slips at no less than about
  // 0.6%, so the slow slip of R13 is made by turning the model's pumps off once the loop has locked.
  bit freeze_controls = 1'b0;
  logic model_pump;
  assign model_pump = pump & !freeze_controls;

  // a cut feedback line or a stopped prescaler, seen by the logic alone
  logic vdiv_seen, odiv_seen, fb_seen;
  assign vdiv_seen = vdiv & !dead_prescaler[0];
  assign odiv_seen = odiv & !dead_prescaler[0];
  assign fb_seen = fb & !cut_fb[0];

  weiqpll_ctrl ctrl (
    .ref_clk, .rst_n, .vdiv(vdiv_seen), .odiv(odiv_seen), .fb(fb_seen),
    .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .en, .hold, .pump, .band, .trim, .m0, .m1, .lock
  );

  pll_model model (
    .ref_clk, .en, .hold, .pump(model_pump), .band, .trim, .m0, .m1,
    .vco_scale, .div_scale,
    .vdiv, .odiv, .fb, .clk0, .coarse, .fine
  );

  // seeded gaussian draws
  int unsigned random_state = 1;

  function automatic real uniform();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 17;
    random_state ^= random_state << 5;
    return (real'(random_state) + 1.0) / 4294967297.0;
  endfunction

  function automatic real gaussian();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
  endfunction

  // reference with edge jitter, so that a feedback edge in lock falls on either side of the reference edge
  initial begin
    real rise;
    rise = PERIOD;
    #1;
    forever begin
      #(rise + jitter_ps * gaussian() - $realtime) ref_clk = 1'b1;
      #(PERIOD / 2.0) ref_clk = 1'b0;
      rise += PERIOD;
    end
  end

  // edge counts and phase error
  real enable_time = 0.0;
  real last_reference = 0.0;
  real phase_error = 0.0;
  real last_violation = 0.0;
  longint reference_edges = 0;
  longint feedback_edges = 0;
  bit track_phase = 1'b0;
  real phase_sum = 0.0;
  real phase_squares = 0.0;
  longint phase_count = 0;

  always @(posedge ref_clk) begin
    last_reference = $realtime;
    reference_edges++;
  end

  always @(posedge fb) begin
    feedback_edges++;
    phase_error = $realtime - last_reference;
    if (phase_error > PERIOD / 2.0) phase_error -= PERIOD;
    if (phase_error > SETTLED_PS || phase_error < -SETTLED_PS) last_violation = $realtime;
    if (track_phase) begin
      phase_sum += phase_error;
      phase_squares += phase_error * phase_error;
      phase_count++;
    end
  end

  // lock and status history
  real first_lock = -1.0;
  real first_loss = -1.0;
  int lock_rises = 0;
  int lock_falls = 0;
  int rises_after_loss = 0;
  bit lost_cleared_after_loss = 1'b0;
  bit lost_seen = 1'b0;
  logic [7:0] status = 8'd0;
  logic [7:0] status_latest = 8'd0;
  logic [3:0] band_fixed = 4'd0;
  logic [3:0] trim_fixed = 4'd0;
  bit check_band = 1'b0;
  bit check_trim = 1'b0;
  bit band_held = 1'b0;
  bit trim_held = 1'b0;
  bit fixed_moved = 1'b0;
  real coarse_low = 1.0e9;
  real coarse_high = -1.0e9;

  int compliance_at_lock = -1;

  always @(posedge lock) begin
    lock_rises++;
    if (first_lock < 0.0) first_lock = $realtime;
    if (compliance_at_lock < 0) compliance_at_lock = model_params::count("compliance");
    if (first_loss >= 0.0) rises_after_loss++;
  end

  always @(negedge lock) begin
    if ($realtime > 0.0) begin
      lock_falls++;
      if (first_loss < 0.0) first_loss = $realtime;
    end
  end

  // register bus changes a quarter period after the falling edge, so sampling on that edge never races it
  always @(negedge ref_clk) begin
    if (reg_addr == 3'd3 && !reg_we) begin
      status_latest = reg_rdata;
      status = status | reg_rdata;
      if (reg_rdata[1]) lost_seen = 1'b1;
      if (first_loss >= 0.0 && !reg_rdata[1]) lost_cleared_after_loss = 1'b1;
    end
    if (check_band && band === band_fixed) band_held = 1'b1;
    if (check_trim && trim === trim_fixed) trim_held = 1'b1;
    if ((band_held && band !== band_fixed) || (trim_held && trim !== trim_fixed)) fixed_moved = 1'b1;
    if (enable_time > 0.0 && pump) begin
      if (coarse < coarse_low) coarse_low = coarse;
      if (coarse > coarse_high) coarse_high = coarse;
    end
  end

  task automatic clear_history();
    first_lock = -1.0;
    first_loss = -1.0;
    lock_rises = 0;
    lock_falls = 0;
    rises_after_loss = 0;
    lost_cleared_after_loss = 1'b0;
    lost_seen = 1'b0;
    status = 8'd0;
    coarse_low = 1.0e9;
    coarse_high = -1.0e9;
  endtask

  // verdict
  string problems = "";

  task automatic check(input bit condition, input string reason);
    if (!condition) problems = problems == "" ? reason : {problems, ", ", reason};
  endtask

  function automatic string failure_flags();
    return status[2] ? " (band_fail)" : status[3] ? " (trim_fail)" : "";
  endfunction

  function automatic real microseconds(input real picoseconds);
    return picoseconds * 1.0e-6;
  endfunction

  function automatic logic [1:0] mult_code();
    return 2'((mult - 26) / 2);
  endfunction

  // register access
  task automatic write_register(input logic [2:0] address, input logic [7:0] data);
    @(negedge ref_clk);
    #(PERIOD / 4.0);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge ref_clk);
    #(PERIOD / 4.0);
    reg_we = 1'b0;
    reg_addr = 3'd3;
  endtask

  task automatic read_register(input logic [2:0] address, output logic [7:0] data);
    @(negedge ref_clk);
    #(PERIOD / 4.0);
    reg_addr = address;
    #(PERIOD / 8.0);
    data = reg_rdata;
    reg_addr = 3'd3;
  endtask

  task automatic wait_us(input real time_us);
    #(time_us * 1.0e6);
  endtask

  task automatic apply_reset();
    @(negedge ref_clk);
    #(PERIOD / 3.0);
    rst_n = 1'b0;
    repeat (4) @(negedge ref_clk);
    #(PERIOD / 3.0);
    rst_n = 1'b1;
    repeat (4) @(negedge ref_clk);
  endtask

  task automatic enable();
    if (band_override >= 0) write_register(3'd1, 8'h10 | 8'(band_override));
    if (trim_override >= 0) write_register(3'd2, 8'h10 | 8'(trim_override));
    write_register(3'd0, {4'd0, mult_code(), 1'(auto_recal), 1'b1});
    enable_time = $realtime - PERIOD / 4.0;
    repeat (2) @(negedge ref_clk);
  endtask

  task automatic cold_start();
    apply_reset();
    enable();
  endtask

  // waits
  task automatic wait_lock(input real deadline);
    while (!lock && $realtime < deadline && !status_latest[2] && !status_latest[3]) @(negedge ref_clk);
  endtask

  task automatic wait_idle(input real deadline);
    while (status_latest[4] && $realtime < deadline) @(negedge ref_clk);
  endtask

  task automatic measure_error(input int cycles, output real error);
    longint start;
    @(posedge ref_clk);
    start = feedback_edges;
    repeat (cycles) @(posedge ref_clk);
    error = real'(feedback_edges - start) / real'(cycles) - 1.0;
  endtask

  // checks of a locked loop
  task automatic check_result(input logic [15:0] bands, input logic [15:0] trims);
    logic [7:0] result;
    read_register(3'd4, result);
    check(bands[band], $sformatf("band %0d outside the expected set %h", band, bands));
    check(trims[trim], $sformatf("trim %0d outside the dividing set %h", trim, trims));
    check(result == {trim, band}, $sformatf("result register %h against band %0d trim %0d", result, band, trim));
    check({m1, m0} == mult_code(), $sformatf("feedback select %b for multiplier %0d", {m1, m0}, mult));
    check(en && pump && !hold, $sformatf("en %b pump %b hold %b in lock", en, pump, hold));
    check(!status_latest[4], "busy in lock");
    check(!status[2] && !status[3], $sformatf("failure flags %b", status[3:2]));
  endtask

  task automatic report_lock();
    $display("logic_tb %s band=%0d trim=%0d settle_us=%.4f flag_us=%.4f coarse_v=%.4f fine_v=%.4f",
             name, band, trim, microseconds(last_violation - enable_time),
             first_lock < 0.0 ? -1.0 : microseconds(first_lock - enable_time), coarse, fine);
  endtask

  // Assertion counts of the model. An excursion of fine beyond the pump's compliance is expected in
  // pull-in, so compliance counts apart from the moment lock was first flagged.
  task automatic report_model();
    string line;
    line = $sformatf("logic_tb %s compliance_after_lock=%0d", name,
                     compliance_at_lock < 0 ? 0 : model_params::count("compliance") - compliance_at_lock);
    foreach (model_params::errors[kind]) line = {line, $sformatf(" errors_%s=%0d", kind, model_params::errors[kind])};
    $display("%s", line);
  endtask

  // cases
  task automatic run_cold();
    real settle;
    cold_start();
    wait_lock(enable_time + limit_us * 1.0e6);
    check(lock, $sformatf("no lock %.1f us after enable%s", limit_us, failure_flags()));
    if (lock) begin
      track_phase = 1'b1;
      wait_us(hold_us);
      track_phase = 1'b0;
      settle = microseconds(last_violation - enable_time);
      check(settle <= LOCK_TIME_US, $sformatf("phase settled %.3f us after enable", settle));
      check(lock_falls == 0, $sformatf("lock fell %0d times while held", lock_falls));
      check(!lost_seen, "lost set while locked");
      check_result(band_ok, trim_ok);
    end
    report_lock();
    if (phase_count > 0)
      $display("logic_tb %s phase_mean_ps=%.3f phase_rms_ps=%.3f", name, phase_sum / phase_count,
               $sqrt(phase_squares / phase_count));
  endtask

  task automatic run_override();
    band_fixed = 4'(band_override);
    trim_fixed = 4'(trim_override);
    cold_start();
    @(negedge ref_clk);
    check_band = band_override >= 0;
    check_trim = trim_override >= 0;
    wait_lock(enable_time + limit_us * 1.0e6);
    check(lock, $sformatf("no lock %.1f us after enable%s", limit_us, failure_flags()));
    if (lock) begin
      wait_us(hold_us);
      check(lock_falls == 0, $sformatf("lock fell %0d times while held", lock_falls));
      check_result(band_ok, trim_ok);
    end
    check(!fixed_moved, "band or trim left its override");
    report_lock();
  endtask

  task automatic run_fail();
    real finish;
    bit band_failed, trim_failed;
    cold_start();
    wait_lock(enable_time + limit_us * 1.0e6);
    wait_idle(enable_time + limit_us * 1.0e6);
    finish = $realtime;
    wait_us(hold_us);
    band_failed = status_latest[2];
    trim_failed = status_latest[3];
    check(expect_fail == "band_fail" ? band_failed && !trim_failed : trim_failed && !band_failed,
          $sformatf("ended with band_fail %b trim_fail %b, %s expected", band_failed, trim_failed, expect_fail));
    check(!status_latest[4], $sformatf("busy %.1f us after enable", limit_us + hold_us));
    check(lock_rises == 0, "lock asserted");
    check(!pump, "pumps on after a failure");
    $display("logic_tb %s end_us=%.4f band=%0d trim=%0d", name, microseconds(finish - enable_time), band, trim);
  endtask

  // the controls at their limit, vco_scale brought to the wanted slip rate from outside by damped secant steps
  task automatic run_slip();
    real goal, next, error;
    real scale [2];
    real errors [2];
    goal = -slip_target;
    cold_start();
    wait_idle(enable_time + limit_us * 1.0e6);
    check(!status_latest[4], "calibration never ended");
    check(pump && !hold, "loop not closed after calibration");

    scale[0] = start_scale;
    scale[1] = end_scale;
    for (int probe = 0; probe < 2; probe++) begin
      vco_scale = scale[probe];
      wait_us(1.0);
      measure_error(2000, errors[probe]);
      $display("logic_tb %s probe=%0d vco_scale=%.6f error_pct=%.4f", name, probe, scale[probe],
               100.0 * errors[probe]);
    end
    for (int iteration = 0; iteration < 3 && errors[1] != errors[0]; iteration++) begin
      next = scale[1] + 0.7 * (goal - errors[1]) * (scale[1] - scale[0]) / (errors[1] - errors[0]);
      scale[0] = scale[1];
      errors[0] = errors[1];
      scale[1] = next;
      vco_scale = next;
      wait_us(1.0);
      measure_error(2000, errors[1]);
      $display("logic_tb %s probe=%0d vco_scale=%.6f error_pct=%.4f", name, iteration + 2, next, 100.0 * errors[1]);
    end

    measure_error(int'(50.0 / slip_target), error);
    check(error < 0.8 * goal && error > 1.2 * goal,
          $sformatf("slip rate %.4f%% against %.4f%%", 100.0 * error, 100.0 * goal));
    check(lock_rises == 0, $sformatf("lock asserted %0d times", lock_rises));
    check_timeout(1'b1, 1'b0);
    $display("logic_tb %s band=%0d trim=%0d coarse_v=%.4f error_pct=%.4f rises=%0d", name, band, trim, coarse,
             100.0 * error, lock_rises);
  endtask

  task automatic run_freeze();
    real error;
    cold_start();
    wait_lock(enable_time + limit_us * 1.0e6);
    check(lock, $sformatf("no lock %.1f us after enable%s", limit_us, failure_flags()));
    wait_us(hold_us);
    check(lock_falls == 0 && !lost_seen, "lock fell before the controls were held");
    report_lock();

    freeze_controls = 1'b1;
    wait_us(0.5);
    vco_scale = vco_scale * (1.0 + slip_target);
    measure_error(int'(10.0 / slip_target), error);
    check(error > 0.8 * slip_target && error < 1.2 * slip_target,
          $sformatf("slip rate %.4f%% against %.4f%%", 100.0 * error, 100.0 * slip_target));
    check(first_loss >= 0.0, "lock never lost");
    check(rises_after_loss == 0, $sformatf("lock asserted %0d times after the first loss", rises_after_loss));
    check(!lost_cleared_after_loss, "lost cleared after the first loss");
    check(!lock && status_latest[1], $sformatf("lock %b lost %b at the end", lock, status_latest[1]));
    $display("logic_tb %s error_pct=%.4f rises=%0d falls=%0d loss_us=%.4f", name, 100.0 * error, lock_rises,
             lock_falls, first_loss < 0.0 ? -1.0 : microseconds(first_loss - enable_time));
  endtask

  task automatic run_step();
    real step_time, drop_time;
    cold_start();
    wait_lock(enable_time + limit_us * 1.0e6);
    check(lock, $sformatf("no lock %.1f us after enable%s", limit_us, failure_flags()));
    wait_us(hold_us);
    check(lock_falls == 0, "lock fell before the step");
    report_lock();

    vco_scale = end_scale;
    step_time = $realtime;
    while (lock && $realtime < step_time + 1.0e6) @(negedge ref_clk);
    drop_time = $realtime;
    check(!lock, "lock held 1 us after the step");

    // auto_recal must find the band again
    clear_history();
    enable_time = drop_time;
    wait_lock(step_time + limit_us * 1.0e6);
    check(lock, $sformatf("no lock %.1f us after the step%s", limit_us, failure_flags()));
    if (lock) begin
      wait_us(hold_us);
      check(lock_falls == 0, "lock fell after relocking");
      check_result(band_ok_after, trim_ok);
      check(status_latest[1], "lost cleared by the recalibration");
      write_register(3'd3, 8'h02);
      repeat (2) @(negedge ref_clk);
      check(!status_latest[1], "lost still set after a write of one");
      check(lock, "lock fell when lost was cleared");
    end
    $display("logic_tb %s drop_us=%.4f relock_us=%.4f band=%0d trim=%0d", name,
             microseconds(drop_time - step_time),
             first_lock < 0.0 ? -1.0 : microseconds(first_lock - step_time), band, trim);
  endtask

  task automatic run_drift();
    int steps;
    cold_start();
    wait_lock(enable_time + limit_us * 1.0e6);
    check(lock, $sformatf("no lock %.1f us after enable%s", limit_us, failure_flags()));
    if (lock) begin
      check_result(band_ok, trim_ok);
      report_lock();
      wait_us(1.0);
      coarse_low = coarse;
      coarse_high = coarse;
      steps = int'(ramp_us * 1.0e6 / PERIOD);
      for (int step = 1; step <= steps; step++) begin
        @(negedge ref_clk);
        vco_scale = start_scale + (end_scale - start_scale) * real'(step) / real'(steps);
      end
      wait_us(hold_us);
      check(lock_falls == 0, $sformatf("lock fell %0d times during the drift", lock_falls));
      check(!lost_seen, "lost set during the drift");
      check(lock, "unlocked at the end of the drift");
      $display("logic_tb %s coarse_low_v=%.4f coarse_high_v=%.4f falls=%0d", name, coarse_low, coarse_high,
               lock_falls);
    end
  endtask

  logic [7:0] recal_count = 8'd0;

  task automatic check_timeout(input bit expected, input bit recalibrated);
    logic [7:0] alarm;
    read_register(3'd6, alarm);
    read_register(3'd5, recal_count);
    check(alarm[0] == expected, $sformatf("timeout alarm %b", alarm[0]));
    check((recal_count != 0) == recalibrated, $sformatf("%0d recalibrations", recal_count));
  endtask

  // a loop that never locks must say so, and recalibrate when auto_recal is set
  task automatic run_timeout();
    logic [7:0] value;
    cold_start();
    wait_us(limit_us);
    check(lock_rises == 0, $sformatf("lock asserted %0d times", lock_rises));
    check_timeout(1'b1, auto_recal != 0);
    if (auto_recal == 0) check(status_latest[7:5] == 3'd6 && pump, "left detection with auto_recal clear");
    write_register(3'd6, 8'h01);
    read_register(3'd6, value);
    check(auto_recal != 0 || !value[0], "timeout alarm set after a write of one");
    $display("logic_tb %s state=%0d alarm_cleared=%0d recal=%0d", name, status_latest[7:5], !value[0],
             recal_count);
  endtask

  // a register write at a set point of the sequence, after which the loop must still lock on the right codes
  task automatic run_write();
    real write_time;
    logic [3:0] closed_band, closed_trim;
    bit closed = 1'b0, moved = 1'b0, restarted = 1'b0;
    cold_start();
    if (event_state == 6) wait_lock(enable_time + limit_us * 1.0e6);
    while (status_latest[7:5] != 3'(event_state) && $realtime < enable_time + limit_us * 1.0e6)
      @(negedge ref_clk);
    check(status_latest[7:5] == 3'(event_state), $sformatf("state %0d never reached", event_state));
    repeat (event_offset) @(negedge ref_clk);
    write_time = $realtime;
    if (event_address == 0) begin
      mult = mult_after;
      write_register(3'd0, {4'd0, mult_code(), 1'(auto_recal), 1'b1});
      repeat (2) begin
        @(negedge ref_clk);
        if (status_latest[7:5] == 3'd2) restarted = 1'b1;
      end
      check(restarted, "no restart from preset after a change of mult");
    end else begin
      write_register(3'(event_address), 8'(event_value));
    end
    clear_history();
    compliance_at_lock = -1;

    while ($realtime < write_time + limit_us * 1.0e6 && !(lock && closed)) begin
      @(negedge ref_clk);
      if (pump && !closed) begin
        closed = 1'b1;
        closed_band = band;
        closed_trim = trim;
      end
      if (!pump) closed = 1'b0;
      if (closed && (band !== closed_band || trim !== closed_trim)) moved = 1'b1;
    end
    check(lock, $sformatf("no lock %.1f us after the write%s", limit_us, failure_flags()));
    if (lock) begin
      fork
        wait_us(hold_us);
        forever @(negedge ref_clk) if (band !== closed_band || trim !== closed_trim) moved = 1'b1;
      join_any
      disable fork;
      check(!moved, "band or trim moved with the loop closed");
      check(lock_falls == 0, $sformatf("lock fell %0d times while held", lock_falls));
      check_result(band_ok_after, trim_ok_after);
    end
    $display("logic_tb %s write_us=%.4f band=%0d trim=%0d coarse_v=%.4f", name, microseconds(write_time - enable_time),
             band, trim, coarse);
  endtask

  task automatic run_restart();
    logic [7:0] value;
    cold_start();
    while (status_latest[7:5] != 3'(event_state) && $realtime < enable_time + limit_us * 1.0e6)
      @(negedge ref_clk);
    check(status_latest[7:5] == 3'(event_state), $sformatf("state %0d never reached", event_state));
    repeat (8) @(negedge ref_clk);
    check(status_latest[4], $sformatf("not busy when the %s came", kind));
    if (kind == "reset") begin
      apply_reset();
      read_register(3'd0, value);
      check(value[3:0] == 4'h6, $sformatf("ctrl %h after reset", value));
      read_register(3'd1, value);
      check(value[4:0] == 5'h08, $sformatf("band_ovr %h after reset", value));
      read_register(3'd2, value);
      check(value[4:0] == 5'h08, $sformatf("trim_ovr %h after reset", value));
    end else begin
      write_register(3'd0, {4'd0, mult_code(), 1'(auto_recal), 1'b0});
      repeat (4) @(negedge ref_clk);
    end
    read_register(3'd3, value);
    check(value[4:0] == 5'd0, $sformatf("status %h after %s", value, kind));
    check(!lock && !pump && !en, $sformatf("lock %b pump %b en %b after %s", lock, pump, en, kind));

    clear_history();
    last_violation = 0.0;
    enable();
    wait_lock(enable_time + limit_us * 1.0e6);
    check(lock, $sformatf("no lock %.1f us after the second enable%s", limit_us, failure_flags()));
    if (lock) begin
      wait_us(hold_us);
      check(microseconds(last_violation - enable_time) <= LOCK_TIME_US, "phase settled late after restart");
      check(lock_falls == 0, "lock fell while held");
      check_result(band_ok, trim_ok);
    end
    report_lock();
  endtask

  initial begin
    void'($value$plusargs("name=%s", name));
    void'($value$plusargs("case=%s", kind));
    void'($value$plusargs("expect=%s", expect_fail));
    void'($value$plusargs("mult=%d", mult));
    void'($value$plusargs("auto_recal=%d", auto_recal));
    void'($value$plusargs("band_override=%d", band_override));
    void'($value$plusargs("trim_override=%d", trim_override));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("jitter_ps=%f", jitter_ps));
    void'($value$plusargs("vco_scale=%f", start_scale));
    void'($value$plusargs("vco_scale_end=%f", end_scale));
    void'($value$plusargs("div_scale=%f", div_scale));
    void'($value$plusargs("ramp_us=%f", ramp_us));
    void'($value$plusargs("hold_us=%f", hold_us));
    void'($value$plusargs("limit_us=%f", limit_us));
    void'($value$plusargs("event_state=%d", event_state));
    void'($value$plusargs("slip=%f", slip_target));
    void'($value$plusargs("band_ok=%h", band_ok));
    void'($value$plusargs("trim_ok=%h", trim_ok));
    void'($value$plusargs("band_ok_after=%h", band_ok_after));
    void'($value$plusargs("trim_ok_after=%h", trim_ok_after));
    void'($value$plusargs("mult_after=%d", mult_after));
    void'($value$plusargs("event_offset=%d", event_offset));
    void'($value$plusargs("event_address=%d", event_address));
    void'($value$plusargs("event_value=%d", event_value));
    void'($value$plusargs("cut_fb=%d", cut_fb));
    void'($value$plusargs("dead_prescaler=%d", dead_prescaler));
    random_state = seed == 0 ? 1 : seed;
    vco_scale = start_scale;

    case (kind)
      "cold": run_cold();
      "override": run_override();
      "fail": run_fail();
      "slip": run_slip();
      "freeze": run_freeze();
      "step": run_step();
      "drift": run_drift();
      "timeout": run_timeout();
      "write": run_write();
      "reset", "disable": run_restart();
      default: check(1'b0, {"unknown case ", kind});
    endcase

    report_model();
    $display("logic_tb %s %s", name, problems == "" ? "pass" : {"fail: ", problems});
    $finish;
  end

endmodule
