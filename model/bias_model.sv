`timescale 1ps/1fs

module bias_model (
    input  logic en,
    output real  vmid,
    output logic ready
);

  real level;
  real settle;
  real tau;
  real start;
  real elapsed;
  real step;

  initial begin
    level = model_params::get("vmid");
    settle = model_params::get("bias_settle") * 1.0e12;
    // bias_settle is the time to within 1% of the level
    tau = settle / $ln(100.0);
    vmid = 0.0;
    ready = 1'b0;

    forever begin
      wait (en === 1'b1);
      start = $realtime;

      // first-order rise in steps of tau / 16, with one step ending exactly at bias_settle
      while (en === 1'b1 && $realtime - start < 14.0 * tau) begin
        elapsed = $realtime - start;
        vmid = level * (1.0 - $exp(-elapsed / tau));
        ready = (elapsed >= settle - 0.001);
        step = tau / 16.0;
        if (!ready && settle - elapsed < step) step = settle - elapsed;
        fork
          #(step);
          wait (en !== 1'b1);
        join_any
        disable fork;
      end
      if (en === 1'b1) begin
        vmid = level;
        ready = 1'b1;
        wait (en !== 1'b1);
      end

      vmid = 0.0;
      ready = 1'b0;
    end
  end

endmodule
