`timescale 1ps/1fs

module div_model (
    input  logic       ready,
    input  logic       ck,
    input  logic [3:0] trim,
    input  real        div_scale,
    input  logic       loop_closed,
    output logic       i,
    output logic       q,
    output logic       ib,
    output logic       qb
);

  real flo, fhi, fself;
  logic passing;
  logic [3:0] loaded_trim;
  logic loaded;

  // input frequency from the last whole ck period, judged again at every rising edge
  real last_rise;
  real input_frequency;

  // a free-running divider steps on the edges of a virtual clock at twice its own rate
  logic free_level;
  real next_step;
  logic stepped;

  task automatic load_trim();
    flo = model_params::entry("div_flo", int'(trim));
    fhi = model_params::entry("div_fhi", int'(trim));
    fself = model_params::entry("div_fself", int'(trim));
    loaded_trim = trim;
    loaded = 1'b1;
  endtask

  // Johnson steps, i taking ~q on a rising step and q taking i on a falling one
  task automatic step(logic rising);
    if (rising) i = ~q;
    else q = i;
    ib = ~i;
    qb = ~q;
  endtask

  task automatic decide();
    logic in_window;
    if (!loaded || trim !== loaded_trim) load_trim();
    in_window = input_frequency >= flo * div_scale && input_frequency <= fhi * div_scale;
    if (!in_window && loop_closed === 1'b1)
      model_params::fail("window", $sformatf("divider input %.5g Hz outside %.5g to %.5g Hz of trim %0d with the loop closed",
                                             input_frequency, flo * div_scale, fhi * div_scale, trim));
    if (passing && !in_window) begin
      free_level = 1'b0;
      next_step = $realtime + 0.25e12 / (fself * div_scale);
    end
    passing = in_window;
  endtask

  initial begin
    i = 1'b0;
    q = 1'b0;
    ib = 1'b1;
    qb = 1'b1;
    passing = 1'b0;
    loaded = 1'b0;

    forever begin
      wait (ready === 1'b1);
      last_rise = -1.0;
      input_frequency = 0.0;
      passing = 1'b0;
      load_trim();
      free_level = 1'b0;
      next_step = $realtime + 0.25e12 / (fself * div_scale);

      while (ready === 1'b1) begin
        stepped = 1'b0;
        if (passing) begin
          @(ck, ready);
        end else begin
          fork
            @(ck, ready);
            begin
              #(next_step - $realtime);
              stepped = 1'b1;
            end
          join_any
          disable fork;
        end
        if (ready !== 1'b1) break;

        // free-running step
        if (stepped) begin
          if (!loaded || trim !== loaded_trim) load_trim();
          free_level = ~free_level;
          step(free_level);
          next_step = $realtime + 0.25e12 / (fself * div_scale);
          continue;
        end

        if (ck === 1'b1) begin
          if (last_rise >= 0.0) begin
            input_frequency = 1.0e12 / ($realtime - last_rise);
            decide();
          end
          last_rise = $realtime;
          if (passing) step(1'b1);
        end else if (ck === 1'b0 && passing) begin
          step(1'b0);
        end
      end

      passing = 1'b0;
    end
  end

endmodule
