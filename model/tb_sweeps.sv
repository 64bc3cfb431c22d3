// ----------------------------------------------------------------------------
// tb_sweeps.sv  testbench that steps the target and writes waveforms
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_sweeps;

  parameter real STEP_NS = 0.02;

  logic clk = 0;
  real  i_p, i_n, q_p, q_n;
  real  target_scale = 1.0;

  shaqo_model #(.STEP_NS(STEP_NS)) model (
    .clk          (clk),
    .target_scale (target_scale),
    .i_p          (i_p),
    .i_n          (i_n),
    .q_p          (q_p),
    .q_n          (q_n)
  );

  initial forever #(STEP_NS / 2.0) clk = ~clk;

  // ==========================================================================
  // Options
  // ==========================================================================

  string path;
  real   from_us = 0.0, every_ns = 0.5;
  real   step_pct = 0.0, up_us = 0.0, down_us = 0.0;
  int    every, fd = 0, samples = 0, count = 0;

  initial begin
    if (!$value$plusargs("wave=%s", path))
      $fatal(1, "tb_sweeps: no +wave=FILE given");
    void'($value$plusargs("from_us=%f", from_us));
    void'($value$plusargs("every_ns=%f", every_ns));
    void'($value$plusargs("step_pct=%f", step_pct));
    void'($value$plusargs("up_us=%f", up_us));
    void'($value$plusargs("down_us=%f", down_us));

    every = $rtoi(every_ns / STEP_NS + 0.5);
    if (every < 1)
      $fatal(1, "tb_sweeps: every_ns must be at least one step");
    if (step_pct != 0.0 && !(up_us > 0.0 && down_us > up_us))
      $fatal(1, "tb_sweeps: a step needs 0 < up_us < down_us");

    fd = $fopen(path, "w");
    if (fd == 0)
      $fatal(1, "tb_sweeps: cannot write %s", path);
    $fdisplay(fd, "time i_p q_p target");

    // Target steps: up by step_pct, then down by step_pct of the raised
    // target, as the agc bench steps its 10 uA to 11 uA and then to 9.9 uA.
    wait (model.loaded);
    if (step_pct != 0.0) begin
      #(up_us * 1e3);
      target_scale = 1.0 + step_pct / 100.0;
      #((down_us - up_us) * 1e3);
      target_scale = (1.0 + step_pct / 100.0) * (1.0 - step_pct / 100.0);
    end
  end

  // ==========================================================================
  // Waveforms
  // ==========================================================================

  // Samples are taken on the falling edge, half a step after the model moves.
  always @(negedge clk) if (model.loaded && fd != 0) begin
    if ($realtime >= from_us * 1e3) begin
      if (count % every == 0) begin
        $fdisplay(fd, "%.9e %.9e %.9e %.9e", $realtime * 1e-9, i_p, q_p,
                  model.amp_target * target_scale);
        samples++;
      end
      count++;
    end
  end

  initial begin
    wait (model.loaded);
    #(model.run_time * 1e9);
    $fclose(fd);
    $display("samples = %0d", samples);
    $display("step_ns = %.3f", STEP_NS);
    $finish;
  end

endmodule
