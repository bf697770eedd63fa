// ---------------------------------------------------------------
// tb_ldo.sv  self-checking testbench of the regulator model
// ---------------------------------------------------------------
`timescale 1ns/1ps

module tb_ldo;

  parameter real DT = 5e-10;

  localparam real PI = 3.141592653589793;
  localparam real US = 1e3;    // delay units per microsecond

  int failures = 0;

  task automatic check(input string name, input real value, input real low, input real high,
                       input string unit);
    if (value >= low && value <= high)
      $display("PASS  %-34s %9.3f %s  (limits %.3f to %.3f)", name, value, unit, low, high);
    else begin
      $display("FAIL  %-34s %9.3f %s  (limits %.3f to %.3f)", name, value, unit, low, high);
      failures++;
    end
  endtask

  // ---------------------------------------------------------------
  // Instances
  // ---------------------------------------------------------------
  // One model for each scenario, so that the scenarios run side by side.

  real        dc_vin = 1.8, dc_iload = 1e-3, dc_vout, dc_pg;
  logic       dc_mode = 1;
  logic [3:0] dc_code = 8;

  real        step_vin = 1.8, step_iload = 0.1e-3, step_vout, step_pg;
  logic       step_mode = 1;

  real        mode_vin = 1.8, mode_iload = 2e-3, mode_vout, mode_pg;
  logic       mode_mode = 1;

  real        psr_vin = 1.8, psr_iload = 20e-3, match_vout, match_pg, far_vout, far_pg;
  logic       psr_mode = 1;

  ldo #(.DT(DT)) u_dc (
    .vin(dc_vin), .iload(dc_iload), .en(1'b1), .mode(dc_mode),
    .trim_out(dc_code), .trim_cb(3'd4), .vout(dc_vout), .pg(dc_pg));

  ldo #(.DT(DT)) u_step (
    .vin(step_vin), .iload(step_iload), .en(1'b1), .mode(step_mode),
    .trim_out(4'd8), .trim_cb(3'd4), .vout(step_vout), .pg(step_pg));

  ldo #(.DT(DT)) u_mode (
    .vin(mode_vin), .iload(mode_iload), .en(1'b1), .mode(mode_mode),
    .trim_out(4'd8), .trim_cb(3'd4), .vout(mode_vout), .pg(mode_pg));

  // C_B code 4 gives N C_B = 4 x 10 units = C_F (40 units), code 0 gives
  // 24 units, 40 % short of it
  ldo #(.DT(DT)) u_match (
    .vin(psr_vin), .iload(psr_iload), .en(1'b1), .mode(psr_mode),
    .trim_out(4'd8), .trim_cb(3'd4), .vout(match_vout), .pg(match_pg));

  ldo #(.DT(DT)) u_far (
    .vin(psr_vin), .iload(psr_iload), .en(1'b1), .mode(psr_mode),
    .trim_out(4'd8), .trim_cb(3'd0), .vout(far_vout), .pg(far_pg));

  // ---------------------------------------------------------------
  // Output codes
  // ---------------------------------------------------------------
  // VOUT = vref / divider_ratio with the test file's taps (249 - k) / 289.
  // One code is 5 mV, so a 2 mV limit catches a wrong or reversed tap.

  task automatic run_output_codes;
    #(5 * US);
    check("dc_vout_code_8", dc_vout * 1e3, 1199.17 - 2.0, 1199.17 + 2.0, "mV");
    dc_code = 0;
    #(10 * US);
    check("dc_vout_code_0", dc_vout * 1e3, 1160.64 - 2.0, 1160.64 + 2.0, "mV");
    dc_code = 15;
    #(10 * US);
    check("dc_vout_code_15", dc_vout * 1e3, 1235.04 - 2.0, 1235.04 + 2.0, "mV");
  endtask

  // ---------------------------------------------------------------
  // Load step, 0.1 to 20 mA in 1 us
  // ---------------------------------------------------------------
  // The outer loop answers within tau = C_F / (beta g_m1) = 0.10 us. It must
  // turn PG at dVsg/dt = (dI/dt) / sqrt(2 kp I) through C_C, which needs an
  // error of C_C (dVsg/dt) / (beta g_m1) at VOUT: 2.5 V/us and 0.26 V at
  // 0.1 mA, falling as the load rises. That need, filtered by tau over the
  // ramp, peaks at 50 mV. This is the lower limit, because the finite
  // second-stage gain, the mirror pole and the PG node's own capacitance
  // all delay the gate further. The upper limit is 1.5 times it. Halving
  // g_m1, g_m2 or C_C, or doubling C_C or C_gs, leaves the window.

  task automatic run_load_step;
    real level, lowest, highest, start;
    #(5 * US);
    level   = step_vout;
    lowest  = level;
    highest = level;
    start   = $realtime;
    while ($realtime - start < 8 * US) begin
      step_iload = 0.1e-3 + (20e-3 - 0.1e-3) * (($realtime - start) / US < 1.0 ? ($realtime - start) / US : 1.0);
      #(DT * 1e9);
      if (step_vout < lowest)  lowest  = step_vout;
      if (step_vout > highest) highest = step_vout;
    end
    check("load_step_rise", (highest - level) * 1e3, 0.0, 5.0, "mV");
    check("load_step_undershoot", (level - lowest) * 1e3, 50.0, 75.0, "mV");
    check("load_step_recovered", (level - step_vout) * 1e3, -2.0, 2.0, "mV");
  endtask

  // ---------------------------------------------------------------
  // Mode change at 2 mA
  // ---------------------------------------------------------------

  task automatic watch_mode(input logic next_mode, input string name);
    real level, excursion, start;
    level     = mode_vout;
    excursion = 0.0;
    start     = $realtime;
    mode_mode = next_mode;
    while ($realtime - start < 12 * US) begin
      #(DT * 1e9);
      if ($abs(mode_vout - level) > excursion) excursion = $abs(mode_vout - level);
    end
    check(name, excursion * 1e3, 0.0, 20.0, "mV");
  endtask

  task automatic run_mode_change;
    #(5 * US);
    watch_mode(1'b0, "mode_full_to_low_excursion");
    watch_mode(1'b1, "mode_low_to_full_excursion");
  endtask

  // ---------------------------------------------------------------
  // Rejection at 100 kHz, 20 mA
  // ---------------------------------------------------------------
  // Single-bin DFT over whole periods after one period of settling.

  task automatic run_rejection;
    real freq, amp, t_start, t_measure, t_end, phase, now;
    real sum_cos, sum_sin, match_cos, match_sin, far_cos, far_sin, match_mean, far_mean;
    real match_db, far_db;
    int  samples;

    freq = 100e3;
    amp  = 10e-3;
    #(5 * US);
    t_start   = $realtime * 1e-9 + 0.5 * DT;
    t_measure = t_start + 1.0 / freq;
    t_end     = t_measure + 1.0 / freq;
    sum_cos = 0.0; sum_sin = 0.0;
    match_cos = 0.0; match_sin = 0.0; match_mean = 0.0;
    far_cos = 0.0; far_sin = 0.0; far_mean = 0.0;
    samples = 0;

    #(0.5 * DT * 1e9);
    forever begin
      now = $realtime * 1e-9;
      if (now >= t_end - 0.25 * DT) break;
      phase = 2.0 * PI * freq * (now - t_start);
      psr_vin = 1.8 + amp * $sin(phase);
      if (now >= t_measure - 0.25 * DT) begin
        sum_cos    += $cos(phase);
        sum_sin    += $sin(phase);
        match_cos  += match_vout * $cos(phase);
        match_sin  += match_vout * $sin(phase);
        match_mean += match_vout;
        far_cos    += far_vout * $cos(phase);
        far_sin    += far_vout * $sin(phase);
        far_mean   += far_vout;
        samples++;
      end
      #(DT * 1e9);
    end

    match_mean /= samples;
    far_mean   /= samples;
    match_cos  -= match_mean * sum_cos;
    match_sin  -= match_mean * sum_sin;
    far_cos    -= far_mean * sum_cos;
    far_sin    -= far_mean * sum_sin;
    match_db = 20.0 * $log10(2.0 * $sqrt(match_cos * match_cos + match_sin * match_sin) / samples / amp);
    far_db   = 20.0 * $log10(2.0 * $sqrt(far_cos * far_cos + far_sin * far_sin) / samples / amp);

    $display("      psr_100k code 4 %.2f dB, code 0 %.2f dB", match_db, far_db);
    check("psr_100k_match_gain_over_far", far_db - match_db, 10.0, 60.0, "dB");
    check("psr_100k_match_vout", match_mean * 1e3, 1199.17 - 2.0, 1199.17 + 2.0, "mV");
  endtask

  // ---------------------------------------------------------------
  // Run
  // ---------------------------------------------------------------

  initial begin
    fork
      run_output_codes();
      run_load_step();
      run_mode_change();
      run_rejection();
    join
    if (failures != 0)
      $fatal(1, "tb_ldo: %0d check(s) failed", failures);
    $display("tb_ldo: every check passed");
    $finish;
  end

endmodule
