// ----------------------------------------------------------------------------
// shaqo.sv  real-number model of the third-order loop
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// Forward Euler gives the loop a gain of (w0 h)^2 / 2 per step, which the
// amplitude loop takes back by holding gm2 under the condition. That pulls fo
// down by about 5.5 % per ns of step at 10 MHz (tests/cases/model_ideal.params),
// so the step is kept at 0.02 ns.
module shaqo_model #(
  parameter real STEP_NS = 0.02
) (
  input  logic clk,
  input  real  target_scale,
  output real  i_p,
  output real  i_n,
  output real  q_p,
  output real  q_n
);

  // ==========================================================================
  // State
  // ==========================================================================

  real dt;
  real v1 = 0.0, v2 = 0.0, v3 = 0.0;     // node voltages from vcm
  real x1p = 0.0, x2 = 0.0;              // gm1's x1+ and gm2's output after their pole
  real z1 = 0.0, z2 = 0.0;               // follower's z1 and z2 after their pole
  real i1_copy = 0.0, if_copy = 0.0;     // copy stage outputs after their pole
  real det1 = 0.0, det2 = 0.0;           // detector filter poles
  real state = 0.0;                      // integrator, converter share 0 to 1
  real elapsed = 0.0;                    // time since the parameters were read

  assign dt = STEP_NS * 1e-9;

  // ==========================================================================
  // Parameters from +params=FILE
  // ==========================================================================

  localparam int COUNT = 43;

  string names [COUNT] = '{
    "c1_pf", "c2_pf", "c3_pf", "gm1_us", "rf_kohm",
    "vlim_gm1_v", "vlim_gm2_v", "vlim_f_v", "zc_gain",
    "gm1_lag_ns", "gm2_lag_ns", "gm2_lag_ref_us", "z1_lag_ns", "z2_lag_ns",
    "copy_i_gain", "copy_q_gain", "copy_i_lag_ns", "copy_q_lag_ns",
    "det_i_gain", "det_q_gain", "det_pole1_mhz", "det_pole2_mhz",
    "int_time_us", "gm2_floor_us", "gm2_ceiling_us", "gm2_prop_us",
    "amp_target_ua", "seed_mv", "run_us", "window_us",
    "tone_mv", "tone_mhz", "ib1_supply_per_v", "ib1_supply_deg",
    "ib2_supply_per_v", "ib2_supply_deg", "ib3_supply_per_v", "ib3_supply_deg",
    "vcm_supply_v_per_v", "vcm_supply_deg", "gm1_power", "gmf_power", "gm2_power"
  };
  real values [COUNT];
  bit  seen   [COUNT];
  bit  loaded = 0;

  real c1, c2, c3, gm1, gmf;
  real vlim_gm1, vlim_gm2, vlim_f, zc_gain;
  real gm1_lag, gm2_lag, gm2_lag_ref, z1_lag, z2_lag;
  real copy_i_gain, copy_q_gain, copy_i_lag, copy_q_lag;
  real det_i_gain, det_q_gain, det_tau1, det_tau2, det_base;
  real int_time, gm2_floor, gm2_ceiling, gm2_prop;
  real amp_target, seed, run_time, window;
  real tone, tone_omega, gm1_power, gmf_power, gm2_power;
  real ib1_supply, ib2_supply, ib3_supply, vcm_supply;
  real ib1_angle, ib2_angle, ib3_angle, vcm_angle;

  function automatic real value(input string name);
    for (int k = 0; k < COUNT; k++)
      if (names[k] == name) return values[k];
    $fatal(1, "shaqo_model: no parameter slot %s", name);
  endfunction

  task automatic read_params();
    string path, line, name, rest;
    real   number;
    int    fd, fields, row, known;

    if (!$value$plusargs("params=%s", path))
      $fatal(1, "shaqo_model: no +params=FILE given");
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "shaqo_model: cannot open parameter file %s", path);

    row = 0;
    while ($fgets(line, fd)) begin
      row++;
      name   = "";
      rest   = "";
      fields = $sscanf(line, "%s %f %s", name, number, rest);
      if (fields <= 0 || name.substr(0, 0) == "#")
        continue;
      if (fields != 2)
        $fatal(1, "shaqo_model: %s line %0d is not a 'name value' pair: %s",
               path, row, line);
      known = -1;
      for (int k = 0; k < COUNT; k++)
        if (names[k] == name) known = k;
      if (known < 0)
        $fatal(1, "shaqo_model: %s line %0d has an unknown name %s", path, row, name);
      if (seen[known])
        $fatal(1, "shaqo_model: %s line %0d sets %s twice", path, row, name);
      values[known] = number;
      seen[known]   = 1;
    end
    $fclose(fd);

    for (int k = 0; k < COUNT; k++)
      if (!seen[k])
        $fatal(1, "shaqo_model: %s does not set %s", path, names[k]);
  endtask

  function automatic real positive(input string name);
    real number = value(name);
    if (!(number > 0.0))
      $fatal(1, "shaqo_model: %s must be above zero, not %g", name, number);
    return number;
  endfunction

  // A lag of 0 ns means no pole. A nonzero one below two steps would make
  // forward Euler ring, so it is refused rather than run.
  function automatic real lag(input string name);
    real number = value(name) * 1e-9;
    if (number < 0.0 || (number > 0.0 && number < 2.0 * STEP_NS * 1e-9))
      $fatal(1, "shaqo_model: %s must be 0 or at least %g ns", name, 2.0 * STEP_NS);
    return number;
  endfunction

  initial begin
    read_params();

    c1          = positive("c1_pf") * 1e-12;
    c2          = positive("c2_pf") * 1e-12;
    c3          = positive("c3_pf") * 1e-12;
    gm1         = positive("gm1_us") * 1e-6;
    gmf         = 1.0 / (positive("rf_kohm") * 1e3);
    vlim_gm1    = positive("vlim_gm1_v");
    vlim_gm2    = positive("vlim_gm2_v");
    vlim_f      = positive("vlim_f_v");
    zc_gain     = value("zc_gain");
    gm1_lag     = lag("gm1_lag_ns");
    gm2_lag     = lag("gm2_lag_ns");
    gm2_lag_ref = positive("gm2_lag_ref_us") * 1e-6;
    z1_lag      = lag("z1_lag_ns");
    z2_lag      = lag("z2_lag_ns");
    copy_i_gain = value("copy_i_gain");
    copy_q_gain = value("copy_q_gain");
    copy_i_lag  = lag("copy_i_lag_ns");
    copy_q_lag  = lag("copy_q_lag_ns");
    det_i_gain  = positive("det_i_gain");
    det_q_gain  = positive("det_q_gain");
    det_tau1    = 1.0 / (2.0 * 3.14159265358979 * positive("det_pole1_mhz") * 1e6);
    det_tau2    = 1.0 / (2.0 * 3.14159265358979 * positive("det_pole2_mhz") * 1e6);
    int_time    = positive("int_time_us") * 1e-6;
    gm2_floor   = value("gm2_floor_us") * 1e-6;
    gm2_ceiling = value("gm2_ceiling_us") * 1e-6;
    gm2_prop    = value("gm2_prop_us") * 1e-6;
    amp_target  = positive("amp_target_ua") * 1e-6;
    seed        = value("seed_mv") * 1e-3;
    run_time    = positive("run_us") * 1e-6;
    window      = positive("window_us") * 1e-6;
    tone        = value("tone_mv") * 1e-3;
    tone_omega  = 2.0 * 3.14159265358979 * positive("tone_mhz") * 1e6;
    ib1_supply  = value("ib1_supply_per_v");
    ib2_supply  = value("ib2_supply_per_v");
    ib3_supply  = value("ib3_supply_per_v");
    vcm_supply  = value("vcm_supply_v_per_v");
    ib1_angle   = value("ib1_supply_deg") * 3.14159265358979 / 180.0;
    ib2_angle   = value("ib2_supply_deg") * 3.14159265358979 / 180.0;
    ib3_angle   = value("ib3_supply_deg") * 3.14159265358979 / 180.0;
    vcm_angle   = value("vcm_supply_deg") * 3.14159265358979 / 180.0;
    gm1_power   = value("gm1_power");
    gmf_power   = value("gmf_power");
    gm2_power   = value("gm2_power");

    if (copy_i_gain == 0.0 || copy_q_gain == 0.0)
      $fatal(1, "shaqo_model: a copy gain of zero leaves no pin signal");
    if (!(gm2_ceiling > gm2_floor && gm2_floor >= 0.0))
      $fatal(1, "shaqo_model: gm2 needs 0 <= floor < ceiling");
    if (!(window < run_time))
      $fatal(1, "shaqo_model: window_us must be shorter than run_us");
    if (tone < 0.0)
      $fatal(1, "shaqo_model: tone_mv must not be negative");
    if ($abs(ib1_supply * tone) >= 0.5 || $abs(ib2_supply * tone) >= 0.5
        || $abs(ib3_supply * tone) >= 0.5)
      $fatal(1, "shaqo_model: the tone moves a bias current by half or more");

    // The detector averages (2/pi)(|a| + |b|) for sines of peak a and b, and
    // the target is that average with both pins at amp_target.
    det_base = 2.0 / 3.14159265358979 * amp_target
               * (det_i_gain / $abs(copy_i_gain) + det_q_gain / $abs(copy_q_gain));

    v1 = seed;
    loaded = 1;
  end

  // ==========================================================================
  // Supply tone
  // ==========================================================================

  // The tone reaches the loop through the bias currents and vcm alone. Each
  // bias current moves by its fitted share per volt and phase, and each gm
  // goes as its bias current to the fitted power: gm1 with ib2, gmf with ib1
  // and gm2 with ib3. The node voltages are taken from vcm while C1, C2 and
  // C3 return to ground, so vcm's slope drives each node through its own
  // capacitor. Overdrives are held, so each tail limit moves with its gm.
  real tone_phase, ib1_share, ib2_share, ib3_share, vcm_slope;

  assign tone_phase = tone_omega * elapsed;
  assign ib1_share  = 1.0 + ib1_supply * tone * $sin(tone_phase + ib1_angle);
  assign ib2_share  = 1.0 + ib2_supply * tone * $sin(tone_phase + ib2_angle);
  assign ib3_share  = 1.0 + ib3_supply * tone * $sin(tone_phase + ib3_angle);
  assign vcm_slope  = vcm_supply * tone * tone_omega * $cos(tone_phase + vcm_angle);

  // ==========================================================================
  // Transconductors and follower
  // ==========================================================================

  // Each pair's output saturates at its tail, gm times the stated overdrive.
  // gm2's tail moves with the loop, so its limit moves with gm2.
  real i1, ix2, i_f, gm2, gm1_now, gmf_now, gm2_now;

  assign gm1_now = gm1 * $pow(ib2_share, gm1_power);
  assign gmf_now = gmf * $pow(ib1_share, gmf_power);
  assign gm2_now = gm2 * $pow(ib3_share, gm2_power);

  assign i1  =  gm1_now * vlim_gm1 * $tanh(v1 / vlim_gm1);
  assign ix2 = -gm2_now * vlim_gm2 * $tanh(v3 / vlim_gm2);
  assign i_f =  gmf_now * vlim_f   * $tanh(v2 / vlim_f);

  // ==========================================================================
  // Node currents
  // ==========================================================================

  // Signs follow doc/interfaces.rst section 2 and the instances in core.sp
  //   gm1 inp = n1, inn = vcm  x1+ = +i1 into n2, x1- = -i1 into n1 (gm1.sp)
  //   gm2 inp = vcm, inn = n3  x2 = -gm2 V3 into n1 (gm2.sp)
  //   follower f = n2          If = V2 / Rf drawn out of n2
  //   follower zc = n2         +zc If into n2, which cancels f's load at 1.0
  //   follower z2 = n3         +If into n3
  //   follower z1 = n1         -If into n1
  // The outputs that reach another node lag by one pole each. x1-, f and zc
  // load their own node, and their lags are part of C1 and C2 as fitted.
  real x1p_out, x2_out, z1_out, z2_out;
  real in1, in2, in3;

  assign x1p_out = (gm1_lag == 0.0) ? i1  : x1p;
  assign x2_out  = (gm2_lag == 0.0) ? ix2 : x2;

  // gm2's pole moves with its tail, so its lag goes as 1 / gm2, from
  // gm2_lag at gm2_lag_ref. It is held between two steps and ten times the
  // stated lag, where gm2 runs near zero.
  real gm2_tau;

  assign gm2_tau = (gm2 * 10.0 > gm2_lag_ref)
                   ? ((gm2_lag * gm2_lag_ref / gm2 > 2.0 * dt) ? gm2_lag * gm2_lag_ref / gm2 : 2.0 * dt)
                   : 10.0 * gm2_lag;
  assign z1_out  = (z1_lag == 0.0)  ? i_f : z1;
  assign z2_out  = (z2_lag == 0.0)  ? i_f : z2;

  assign in1 = -i1 + x2_out - z1_out;
  assign in2 =  x1p_out - i_f + zc_gain * i_f;
  assign in3 =  z2_out;

  // ==========================================================================
  // Copy stages and pins
  // ==========================================================================

  assign i_p =  copy_i_gain * i1_copy;
  assign i_n = -i_p;
  assign q_p =  copy_q_gain * if_copy;
  assign q_n = -q_p;

  // ==========================================================================
  // Amplitude loop
  // ==========================================================================

  // target_scale steps the target as the itarget input would.
  real det_target, det_in, error, gm2_loop;

  assign det_target = det_base * target_scale;
  assign det_in     = det_i_gain * $abs(i1_copy) + det_q_gain * $abs(if_copy);
  assign error      = 1.0 - det2 / det_target;
  assign gm2_loop   = gm2_floor + (gm2_ceiling - gm2_floor) * state;

  // The proportional term is added after the converter, as in agc.sp, and
  // only gm2 itself is kept from going negative.
  assign gm2 = (gm2_loop + gm2_prop * error > 0.0) ? gm2_loop + gm2_prop * error : 0.0;

  // ==========================================================================
  // Forward Euler step
  // ==========================================================================

  function automatic real follow(input real target, input real now, input real tau);
    return (tau == 0.0) ? target : now + dt * (target - now) / tau;
  endfunction

  function automatic real clamp(input real number);
    return (number < 0.0) ? 0.0 : (number > 1.0) ? 1.0 : number;
  endfunction

  always @(posedge clk) if (loaded) begin
    v1      <= v1 + dt * (in1 / c1 - vcm_slope);
    v2      <= v2 + dt * (in2 / c2 - vcm_slope);
    v3      <= v3 + dt * (in3 / c3 - vcm_slope);
    elapsed <= elapsed + dt;

    x1p     <= follow(i1,  x1p, gm1_lag);
    x2      <= follow(ix2, x2,  gm2_tau);
    z1      <= follow(i_f, z1,  z1_lag);
    z2      <= follow(i_f, z2,  z2_lag);

    i1_copy <= follow(i1,  i1_copy, copy_i_lag);
    if_copy <= follow(i_f, if_copy, copy_q_lag);

    det1    <= det1 + dt * (det_in - det1) / det_tau1;
    det2    <= det2 + dt * (det1 - det2) / det_tau2;
    state   <= clamp(state + dt * error / int_time);
  end

endmodule
