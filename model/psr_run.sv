// ---------------------------------------------------------------
// psr_run.sv  supply rejection of the model at one frequency
// ---------------------------------------------------------------
`timescale 1ns/1ps

module psr_run;

  parameter real DT = 5e-10;

  localparam real PI          = 3.141592653589793;
  localparam real SETTLE_DC   = 5e-6;
  localparam real SETTLE_SINE = 10e-6;
  localparam real WINDOW      = 10e-6;
  localparam real RESIDUAL    = 0.1;

  real        vin, iload, vout, pg;
  logic       en, mode;
  logic [3:0] trim_out;
  logic [2:0] trim_cb;

  ldo #(.DT(DT)) dut (
    .vin(vin), .iload(iload), .en(en), .mode(mode),
    .trim_out(trim_out), .trim_cb(trim_cb), .vout(vout), .pg(pg)
  );

  real vin_dc    = 1.8;
  real iload_dc  = 20e-3;
  real freq      = 100e3;
  real amp       = 10e-3;
  int  mode_arg  = 1;
  int  out_code  = 8;
  int  cb_code   = 4;

  real t_start, t_measure, t_end, phase;
  real sum_v, sum_v2, sum_cos, sum_sin, sum_v_cos, sum_v_sin, v_min, v_max;
  real level, ripple, offset, mean, real_part, imag_part, amplitude, residual, psr_db;
  int  samples, periods_settle, periods_window, steps_dc;

  initial begin
    void'($value$plusargs("vin=%f", vin_dc));
    void'($value$plusargs("iload=%f", iload_dc));
    void'($value$plusargs("freq=%f", freq));
    void'($value$plusargs("amp=%f", amp));
    void'($value$plusargs("mode=%d", mode_arg));
    void'($value$plusargs("trim_out=%d", out_code));
    void'($value$plusargs("trim_cb=%d", cb_code));
    if (mode_arg < 0 || mode_arg > 1 || out_code < 0 || out_code > 15 || cb_code < 0 || cb_code > 7)
      $fatal(1, "psr_run: mode must be 0 or 1, trim_out 0 to 15 and trim_cb 0 to 7");
    if (freq <= 0.0 || amp <= 0.0)
      $fatal(1, "psr_run: freq and amp must be positive");

    vin      = vin_dc;
    iload    = iload_dc;
    en       = 1'b1;
    mode     = mode_arg[0];
    trim_out = out_code[3:0];
    trim_cb  = cb_code[2:0];

    // DC level
    // The model finds its operating point at its first step, at time DT, so
    // a step longer than the DC wait stretches the wait to two steps.
    steps_dc = $rtoi($ceil(SETTLE_DC / DT - 1e-6));
    if (steps_dc < 2) steps_dc = 2;
    #(steps_dc * DT * 1e9);
    if (!(vout > 0.5 && vout < 1.5))
      $fatal(1, "psr_run: model did not settle at DC, VOUT = %g V", vout);

    // Whole periods only, so that the single-bin DFT sees no leakage. The
    // driver runs half a step off the model's grid to avoid a race on vin.
    periods_settle = $rtoi($ceil(SETTLE_SINE * freq));
    periods_window = $rtoi($ceil(WINDOW * freq));
    t_start   = $realtime * 1e-9 + 0.5 * DT;
    t_measure = t_start + periods_settle / freq;
    t_end     = t_measure + periods_window / freq;

    #(0.5 * DT * 1e9);
    sum_v = 0.0; sum_v2 = 0.0; sum_cos = 0.0; sum_sin = 0.0; sum_v_cos = 0.0; sum_v_sin = 0.0;
    v_min = vout; v_max = vout;

    // The sums are taken about the level before the sine, because the
    // square of VOUT itself would lose a ripple of microvolts to rounding.
    level = vout;
    samples = 0;
    while ($realtime * 1e-9 < t_end - 0.25 * DT) begin
      phase = 2.0 * PI * freq * ($realtime * 1e-9 - t_start);
      vin = vin_dc + amp * $sin(phase);
      if ($realtime * 1e-9 >= t_measure - 0.25 * DT) begin
        ripple     = vout - level;
        sum_v     += ripple;
        sum_v2    += ripple * ripple;
        sum_cos   += $cos(phase);
        sum_sin   += $sin(phase);
        sum_v_cos += ripple * $cos(phase);
        sum_v_sin += ripple * $sin(phase);
        if (vout < v_min) v_min = vout;
        if (vout > v_max) v_max = vout;
        samples++;
      end
      #(DT * 1e9);
    end

    offset    = sum_v / samples;
    real_part = sum_v_cos - offset * sum_cos;
    imag_part = sum_v_sin - offset * sum_sin;
    amplitude = 2.0 * $sqrt(real_part * real_part + imag_part * imag_part) / samples;
    mean      = level + offset;
    psr_db    = 20.0 * $log10(amplitude / amp);

    // What is left of VOUT besides its mean and the sine at freq, as a
    // share of that sine. An oscillation of the model or a transient that
    // has not died out shows here, and the figure would not be a rejection.
    residual = sum_v2 / samples - offset * offset - 0.5 * amplitude * amplitude;
    residual = $sqrt(residual > 0.0 ? residual : 0.0) / (amplitude / $sqrt(2.0));

    if (!(v_min > 0.5 && v_max < 1.5))
      $fatal(1, "psr_run: model did not settle, VOUT %g to %g V during the window", v_min, v_max);
    if (residual > RESIDUAL)
      $fatal(1, "psr_run: model did not settle, %.3g of VOUT is not at %g Hz", residual, freq);

    $display("model_psr_db = %.3f", psr_db);
    $display("model_vout_v = %.6f", mean);
    $finish;
  end

endmodule
