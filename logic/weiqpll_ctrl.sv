`timescale 1ps/1fs

module weiqpll_ctrl #(
  parameter int COUNT_BITS = 10,
  parameter int FB_BITS = 8,
  parameter int BIAS_CYCLES = 20,
  parameter int PRESET_CYCLES = 4,
  parameter int BAND_SETTLE = 1,
  parameter int BAND_SHORT = 8,
  parameter int BAND_MIDDLE = 16,
  parameter int BAND_LONG = 56,
  parameter int BAND_TOLERANCE = 3,
  parameter int BAND_WALK = 2,
  parameter int TRIM_SETTLE = 3,
  parameter int TRIM_WINDOW = 16,
  parameter int TRIM_FULL_WIDTH = 12,
  parameter int CLOSE_CYCLES = 2,
  parameter int SETTLE_CYCLES = 250,
  parameter int LOCK_WINDOW = 32,
  parameter int LOCK_WINDOWS = 4,
  parameter int LOCK_LIMIT = 512
) (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       vdiv,
  input  logic       odiv,
  input  logic       fb,
  input  logic       reg_we,
  input  logic [2:0] reg_addr,
  // the top three bits of a write are not stored
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [7:0] reg_wdata,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [7:0] reg_rdata,
  output logic       en,
  output logic       hold,
  output logic       pump,
  output logic [3:0] band,
  output logic [3:0] trim,
  output logic       m0,
  output logic       m1,
  output logic       lock
);

  // reset release
  logic [1:0] reset_pipe;
  logic reset_n;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) reset_pipe <= 2'b00;
    else reset_pipe <= {reset_pipe[0], 1'b1};
  end

  assign reset_n = reset_pipe[1];

  // registers
  logic enable;
  logic auto_recal;
  logic [1:0] mult;
  logic [4:0] band_register;
  logic [4:0] trim_register;

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      enable <= 1'b0;
      auto_recal <= 1'b1;
      mult <= 2'd1;
      band_register <= 5'h08;
      trim_register <= 5'h08;
    end else if (reg_we) begin
      case (reg_addr)
        3'd0: {mult, auto_recal, enable} <= reg_wdata[3:0];
        3'd1: band_register <= reg_wdata[4:0];
        3'd2: trim_register <= reg_wdata[4:0];
        default: ;
      endcase
    end
  end

  logic mult_changed;

  assign mult_changed = reg_we && reg_addr == 3'd0 && reg_wdata[3:2] != mult;

  assign m0 = mult[0];
  assign m1 = mult[1];

  // counters in the prescaler and feedback domains
  logic [COUNT_BITS-1:0] vdiv_gray;
  logic [COUNT_BITS-1:0] odiv_gray;
  logic [FB_BITS-1:0] fb_gray;
  logic [COUNT_BITS-1:0] vdiv_count;
  logic [COUNT_BITS-1:0] odiv_count;

  weiqpll_gray_counter #(.WIDTH(COUNT_BITS)) vdiv_counter (.clock(vdiv), .rst_n, .gray(vdiv_gray));
  weiqpll_gray_counter #(.WIDTH(COUNT_BITS)) odiv_counter (.clock(odiv), .rst_n, .gray(odiv_gray));
  weiqpll_gray_counter #(.WIDTH(FB_BITS)) fb_counter (.clock(fb), .rst_n, .gray(fb_gray));

  weiqpll_gray_sync #(.WIDTH(COUNT_BITS)) vdiv_sync (.ref_clk, .reset_n, .gray(vdiv_gray), .binary(vdiv_count));
  weiqpll_gray_sync #(.WIDTH(COUNT_BITS)) odiv_sync (.ref_clk, .reset_n, .gray(odiv_gray), .binary(odiv_count));

  // sequencer
  logic [2:0] state;
  logic busy;
  logic band_failed;
  logic trim_failed;
  logic preset;
  logic band_start;
  logic trim_start;
  logic detect;
  logic clear_lost;
  logic [7:0] recal_count;
  logic band_done;
  logic band_fail;
  logic trim_done;
  logic trim_fail;
  logic lost;
  logic timeout;

  weiqpll_sequencer #(
    .BIAS_CYCLES(BIAS_CYCLES),
    .PRESET_CYCLES(PRESET_CYCLES),
    .CLOSE_CYCLES(CLOSE_CYCLES),
    .SETTLE_CYCLES(SETTLE_CYCLES),
    .LOCK_LIMIT(LOCK_LIMIT)
  ) sequencer (
    .ref_clk, .reset_n, .enable, .auto_recal,
    .band_override(band_register[4]), .trim_override(trim_register[4]),
    .band_done, .band_fail, .trim_done, .trim_fail, .lost, .lock, .restart(mult_changed),
    .en, .hold, .pump, .state, .busy, .band_failed, .trim_failed,
    .preset, .band_start, .trim_start, .detect, .clear_lost, .timeout, .recal_count
  );

  // sticky alarms, cleared by writing one or by clearing enable
  // the detector's own lost is cleared at every preset, so the status bit is kept apart from it
  logic lost_seen;
  logic timed_out;

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      lost_seen <= 1'b0;
      timed_out <= 1'b0;
    end else if (!enable) begin
      lost_seen <= 1'b0;
      timed_out <= 1'b0;
    end else begin
      if (lost) lost_seen <= 1'b1;
      else if (reg_we && reg_addr == 3'd3 && reg_wdata[1]) lost_seen <= 1'b0;
      if (timeout) timed_out <= 1'b1;
      else if (reg_we && reg_addr == 3'd6 && reg_wdata[0]) timed_out <= 1'b0;
    end
  end

  // band search and trim calibration share one meter
  logic band_measure;
  logic trim_measure;
  logic [7:0] band_window;
  logic measured;
  logic [COUNT_BITS-1:0] vdiv_delta;
  logic [COUNT_BITS-1:0] odiv_delta;
  logic abort;

  assign abort = !enable;

  // a restart from preset can leave a window open
  weiqpll_meter #(.WIDTH(COUNT_BITS)) meter (
    .ref_clk, .reset_n, .abort(abort || preset),
    .start(band_measure || trim_measure),
    .settle(band_measure ? 8'(BAND_SETTLE) : 8'(TRIM_SETTLE)),
    .window(band_measure ? band_window : 8'(TRIM_WINDOW)),
    .vdiv_count, .odiv_count,
    .done(measured), .vdiv_delta, .odiv_delta
  );

  weiqpll_band_search #(
    .WIDTH(COUNT_BITS),
    .SHORT_WINDOW(BAND_SHORT),
    .MIDDLE_WINDOW(BAND_MIDDLE),
    .LONG_WINDOW(BAND_LONG),
    .TOLERANCE(BAND_TOLERANCE),
    .WALK(BAND_WALK)
  ) band_search (
    .ref_clk, .reset_n, .abort,
    .load(preset), .load_code(band_register[3:0]),
    .start(band_start), .mult,
    .measure(band_measure), .window(band_window),
    .measured, .count(vdiv_delta),
    .band, .done(band_done), .fail(band_fail)
  );

  weiqpll_trim_cal #(
    .WIDTH(COUNT_BITS),
    .FULL_WIDTH(TRIM_FULL_WIDTH),
    .MIN_COUNT(TRIM_WINDOW)
  ) trim_cal (
    .ref_clk, .reset_n, .abort,
    .load(preset), .load_code(trim_register[3:0]),
    .start(trim_start),
    .measure(trim_measure),
    .measured, .vdiv_count(vdiv_delta), .odiv_count(odiv_delta),
    .trim, .done(trim_done), .fail(trim_fail)
  );

  // lock detect
  weiqpll_lock_detect #(
    .WIDTH(FB_BITS),
    .WINDOW(LOCK_WINDOW),
    .LOCK_WINDOWS(LOCK_WINDOWS)
  ) lock_detect (
    .ref_clk, .reset_n, .fb_gray,
    .run(detect), .clear(clear_lost),
    .lock, .lost
  );

  // read back
  always_comb begin
    case (reg_addr)
      3'd0: reg_rdata = {4'd0, mult, auto_recal, enable};
      3'd1: reg_rdata = {3'd0, band_register};
      3'd2: reg_rdata = {3'd0, trim_register};
      3'd3: reg_rdata = {state, busy, trim_failed, band_failed, lost || lost_seen, lock};
      3'd4: reg_rdata = {trim, band};
      3'd5: reg_rdata = recal_count;
      3'd6: reg_rdata = {7'd0, timed_out};
      default: reg_rdata = 8'd0;
    endcase
  end

endmodule
