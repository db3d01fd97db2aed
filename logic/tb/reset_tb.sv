`timescale 1ps/1fs

module reset_tb;

  localparam int OUTPUT_BITS = 23;

  logic ref_clk;
  logic rst_n;
  logic vdiv;
  logic odiv;
  logic fb;
  logic reg_we;
  logic [2:0] reg_addr;
  logic [7:0] reg_wdata;
  logic [7:0] reg_rdata;
  logic en, hold, pump, m0, m1, lock;
  logic [3:0] band, trim;

  weiqpll_ctrl ctrl (
    .ref_clk, .rst_n, .vdiv, .odiv, .fb,
    .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .en, .hold, .pump, .band, .trim, .m0, .m1, .lock
  );

  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] unknown = '0;
  int unknown_count = 0;

  assign outputs = {reg_rdata, lock, m1, m0, trim, band, pump, hold, en};

  function automatic string bit_name(input int index);
    if (index == 0) return "en";
    if (index == 1) return "hold";
    if (index == 2) return "pump";
    if (index < 7) return $sformatf("band[%0d]", index - 3);
    if (index < 11) return $sformatf("trim[%0d]", index - 7);
    if (index == 11) return "m0";
    if (index == 12) return "m1";
    if (index == 13) return "lock";
    return $sformatf("reg_rdata[%0d]", index - 14);
  endfunction

  task automatic check_outputs(input string phase);
    for (int index = 0; index < OUTPUT_BITS; index++) begin
      if ((outputs[index] === 1'bx || outputs[index] === 1'bz) && !unknown[index]) begin
        unknown[index] = 1'b1;
        $display("unknown %s %s", bit_name(index), phase);
      end
    end
  endtask

  task automatic check_addresses(input string phase);
    for (int address = 0; address < 8; address++) begin
      reg_addr = 3'(address);
      #100;
      check_outputs($sformatf("%s, address %0d", phase, address));
    end
    reg_addr = 'x;
  endtask

  // every input unknown, then reset with no clock
  initial begin
    ref_clk = 1'bx;
    rst_n = 1'bx;
    #5000;
    rst_n = 1'b0;
    #5000;
    check_outputs("in reset, no clock");
    check_addresses("in reset, no clock");

    // reference running, everything else unknown
    ref_clk = 1'b0;
    fork
      forever #2000 ref_clk = ~ref_clk;
    join_none
    repeat (8) @(posedge ref_clk);
    #1000;
    check_outputs("in reset, clock running");
    check_addresses("in reset, clock running");

    // released with writes held off, data and the divided clocks still unknown
    reg_we = 1'b0;
    @(negedge ref_clk);
    rst_n = 1'b1;
    repeat (64) begin
      @(negedge ref_clk);
      check_outputs("after release");
    end
    check_addresses("after release");

    for (int index = 0; index < OUTPUT_BITS; index++) unknown_count += int'(unknown[index]);
    $display("reset_unknowns = %0d", unknown_count);
    $finish;
  end

endmodule
