`timescale 1ps/1fs

module lock_detect_tb;

  localparam real PERIOD = 4000.0;

  logic ref_clk = 1'b0;
  logic rst_n = 1'b1;
  logic reset_n = 1'b1;
  logic fb = 1'b0;
  logic run = 1'b0;
  logic clear = 1'b0;
  logic lock;
  logic lost;
  logic [7:0] fb_gray;

  weiqpll_gray_counter #(.WIDTH(8)) counter (.clock(fb), .rst_n, .gray(fb_gray));
  weiqpll_lock_detect detector (.ref_clk, .reset_n, .fb_gray, .run, .clear, .lock, .lost);

  // seeded gaussian jitter on the feedback edge
  int unsigned random_state = 12345;
  real jitter_ps = 1.0;
  real offset_ps = 0.0;
  int skip_edges = 0;
  int extra_edges = 0;

  function automatic real uniform();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 17;
    random_state ^= random_state << 5;
    return (real'(random_state) + 1.0) / 4294967297.0;
  endfunction

  function automatic real gaussian();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
  endfunction

  // feedback on the next rising edge of the reference, or late by offset_ps
  always @(posedge ref_clk) begin
    real delay;
    delay = PERIOD + offset_ps + jitter_ps * gaussian();
    if (skip_edges > 0) begin
      skip_edges--;
    end else begin
      fb <= #(delay) 1'b1;
      fb <= #(delay + PERIOD / 2.0) 1'b0;
    end
    if (extra_edges > 0) begin
      extra_edges--;
      fb <= #(delay + PERIOD * 5.0 / 8.0) 1'b1;
      fb <= #(delay + PERIOD * 3.0 / 4.0) 1'b0;
    end
  end

  always #(PERIOD / 2.0) ref_clk = ~ref_clk;

  string problems = "";

  task automatic check(input bit condition, input string text);
    if (!condition) begin
      if (problems != "") problems = {problems, "; "};
      problems = {problems, text};
      $display("check failed at %0t: %s", $realtime, text);
    end
  endtask

  task automatic windows(input int count);
    repeat (count * 32) @(posedge ref_clk);
  endtask

  int lock_rises = 0;
  real lock_time = 0.0;
  real run_time = 0.0;

  always @(posedge lock) begin
    lock_rises++;
    lock_time = $realtime;
  end

  initial begin
    void'($value$plusargs("offset_ps=%f", offset_ps));
    void'($value$plusargs("jitter_ps=%f", jitter_ps));
    #1 rst_n = 1'b0;
    reset_n = 1'b0;
    #(10 * PERIOD) rst_n = 1'b1;
    reset_n = 1'b1;
    windows(1);

    // exact windows declare lock after four
    @(negedge ref_clk);
    run = 1'b1;
    run_time = $realtime;
    windows(6);
    check(lock && lock_rises == 1, $sformatf("lock %b after six windows, %0d rises", lock, lock_rises));
    check((lock_time - run_time) / (32.0 * PERIOD) > 4.0 && (lock_time - run_time) / (32.0 * PERIOD) < 5.1,
          $sformatf("lock after %.2f windows", (lock_time - run_time) / (32.0 * PERIOD)));
    windows(40);
    check(lock && !lost && lock_rises == 1, $sformatf("lock %b lost %b over 40 exact windows", lock, lost));

    // one missing feedback edge loses lock for good
    @(negedge ref_clk);
    skip_edges = 1;
    windows(2);
    check(!lock && lost, $sformatf("lock %b lost %b after a missing edge", lock, lost));
    windows(20);
    check(!lock && lost && lock_rises == 1, $sformatf("lock %b lost %b, %0d rises after the loss", lock, lost,
                                                      lock_rises));

    // a new start clears lost and locks again
    @(negedge ref_clk);
    run = 1'b0;
    clear = 1'b1;
    @(negedge ref_clk);
    clear = 1'b0;
    check(!lost && !lock, $sformatf("lock %b lost %b after clear", lock, lost));
    run = 1'b1;
    windows(6);
    check(lock && lock_rises == 2, $sformatf("lock %b after the restart, %0d rises", lock, lock_rises));

    // one extra edge loses lock as well
    @(negedge ref_clk);
    extra_edges = 1;
    windows(2);
    check(!lock && lost, $sformatf("lock %b lost %b after an extra edge", lock, lost));

    if (problems == "") $display("lock_detect_tb pass");
    else $display("lock_detect_tb fail: %s", problems);
    $finish;
  end

endmodule
