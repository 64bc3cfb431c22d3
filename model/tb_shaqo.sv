// ----------------------------------------------------------------------------
// tb_shaqo.sv  testbench that runs the model and prints figures
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_shaqo;

  parameter real STEP_NS = 0.02;

  logic clk = 0;
  real  i_p, i_n, q_p, q_n;

  shaqo_model #(.STEP_NS(STEP_NS)) model (
    .clk          (clk),
    .target_scale (1.0),
    .i_p          (i_p),
    .i_n          (i_n),
    .q_p          (q_p),
    .q_n          (q_n)
  );

  initial forever #(STEP_NS / 2.0) clk = ~clk;

  // ==========================================================================
  // Measurement over the last window
  // ==========================================================================

  // Samples are taken on the falling edge, half a step after the model moves.
  real now, start;
  real i_last = 0.0, q_last = 0.0;
  real i_max = -1.0, i_min = 1.0, q_max = -1.0, q_min = 1.0;
  real i_first_cross, i_cross, q_cross, crossing, lag_sum;
  int  i_count = 0, lag_count = 0;

  always @(negedge clk) if (model.loaded) begin
    now   = $realtime * 1e-9;
    start = model.run_time - model.window;

    if (now >= start) begin
      if (i_p > i_max) i_max = i_p;
      if (i_p < i_min) i_min = i_p;
      if (q_p > q_max) q_max = q_p;
      if (q_p < q_min) q_min = q_p;

      if (i_last < 0.0 && i_p >= 0.0) begin
        crossing = now - STEP_NS * 1e-9 * i_p / (i_p - i_last);
        if (i_count == 0) i_first_cross = crossing;
        i_cross = crossing;
        i_count++;
      end

      if (q_last < 0.0 && q_p >= 0.0 && i_count > 0) begin
        q_cross  = now - STEP_NS * 1e-9 * q_p / (q_p - q_last);
        lag_sum += q_cross - i_cross;
        lag_count++;
      end
    end

    i_last = i_p;
    q_last = q_p;
  end

  // ==========================================================================
  // Figures
  // ==========================================================================

  real fo, i_amp, q_amp, phase;

  initial begin
    lag_sum = 0.0;
    wait (model.loaded);
    #(model.run_time * 1e9);

    // Fewer than three rising crossings in the window is reported as nan,
    // because no frequency can be read from it.
    i_amp = (i_max - i_min) / 2.0;
    q_amp = (q_max - q_min) / 2.0;
    if (i_count >= 3 && lag_count >= 2) begin
      fo    = (i_count - 1) / (i_cross - i_first_cross);
      phase = lag_sum / lag_count * fo * 360.0 - 90.0;
      $display("fo_mhz = %.5f", fo * 1e-6);
      $display("phase_error_deg = %.4f", phase);
    end else begin
      $display("fo_mhz = nan");
      $display("phase_error_deg = nan");
    end
    $display("i1_amp_ua = %.4f", i_amp * 1e6);
    $display("i2_i1_ratio = %.5f", (i_amp > 0.0) ? q_amp / i_amp : 0.0);
    $display("crossings = %0d", i_count);
    $display("gm2_us = %.5f", model.gm2 * 1e6);
    $display("step_ns = %.3f", STEP_NS);
    $finish;
  end

endmodule
