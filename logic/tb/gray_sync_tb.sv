`timescale 1ps/1fs

module gray_sync_tb;

  localparam real PERIOD = 4000.0;
  localparam int WIDTH = 10;

  logic ref_clk = 1'b0;
  logic rst_n = 1'b1;
  logic clock = 1'b0;
  logic running = 1'b0;
  logic [WIDTH-1:0] gray;
  logic [WIDTH-1:0] binary;
  real clock_period = 1243.7;

  weiqpll_gray_counter #(.WIDTH(WIDTH)) counter (.clock, .rst_n, .gray);
  weiqpll_gray_sync #(.WIDTH(WIDTH)) sync (.ref_clk, .reset_n(rst_n), .gray, .binary);

  always #(PERIOD / 2.0) ref_clk = ~ref_clk;

  initial begin
    #317;
    forever begin
      #(clock_period / 2.0);
      if (running) clock = ~clock;
    end
  end

  string problems = "";

  task automatic check(input bit condition, input string text);
    if (!condition) begin
      if (problems != "") problems = {problems, "; "};
      problems = {problems, text};
      $display("check failed at %0t: %s", $realtime, text);
    end
  endtask

  // one bit changes on every count
  logic [WIDTH-1:0] last_gray = '0;
  int gray_steps = 0;
  int bad_steps = 0;

  // Icarus 13 miscounts $countones of an expression, so the bits are added one by one
  function automatic int changed_bits(input logic [WIDTH-1:0] change);
    int total = 0;
    for (int index = 0; index < WIDTH; index++) total += int'(change[index]);
    return total;
  endfunction

  always @(gray) begin
    if (changed_bits(gray ^ last_gray) != 1 && rst_n === 1'b1) bad_steps++;
    last_gray = gray;
    gray_steps++;
  end

  // counts per window against the clock ratio
  task automatic windows(input int length, input int count);
    logic [WIDTH-1:0] start;
    int delta;
    real expected;
    expected = running ? real'(length) * PERIOD / clock_period : 0.0;
    repeat (8) @(posedge ref_clk);
    for (int window = 0; window < count; window++) begin
      @(posedge ref_clk);
      start = binary;
      repeat (length) @(posedge ref_clk);
      delta = int'(WIDTH'(binary - start));
      check(delta >= $floor(expected) && delta <= $ceil(expected),
            $sformatf("%0d counts in %0d cycles at %.1f ps, %.2f expected", delta, length, clock_period, expected));
    end
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #(5 * PERIOD);
    check(binary == '0 && gray == '0, $sformatf("count %0d, gray %b in reset", binary, gray));
    rst_n = 1'b1;
    running = 1'b1;

    // fast, slow and near the reference
    windows(56, 20);
    clock_period = 2461.3;
    windows(56, 10);
    windows(8, 40);
    clock_period = 3998.7;
    windows(32, 10);

    // a stopped clock holds its count
    running = 1'b0;
    repeat (4) @(posedge ref_clk);
    windows(16, 3);
    check(gray_steps > 1000 && bad_steps == 0, $sformatf("%0d of %0d gray steps changed other than one bit",
                                                         bad_steps, gray_steps));

    if (problems == "") $display("gray_sync_tb pass");
    else $display("gray_sync_tb fail: %s", problems);
    $finish;
  end

endmodule
