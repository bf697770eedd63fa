// ---------------------------------------------------------------
// step_run.sv  load step of the model, up and back
// ---------------------------------------------------------------
`timescale 1ns/1ps

module step_run;

  parameter real DT = 5e-10;

  localparam real SETTLE_DC = 5e-6;
  localparam real TAIL      = 5e-6;

  real        vin, iload, vout, pg;
  logic       en, mode;
  logic [3:0] trim_out;
  logic [2:0] trim_cb;

  ldo #(.DT(DT)) dut (
    .vin(vin), .iload(iload), .en(en), .mode(mode),
    .trim_out(trim_out), .trim_cb(trim_cb), .vout(vout), .pg(pg)
  );

  real vin_dc    = 1.8;
  real load_low  = 50e-6;
  real load_high = 20e-3;
  real edge_time = 1e-6;
  real hold      = 20e-6;
  int  mode_arg  = 1;
  int  out_code  = 8;
  int  cb_code   = 4;

  real level_low, level_high, lowest, highest, tail_low, tail_high, ripple_high, ripple_low;

  // linear ramp between two loads over one edge, then a hold
  // The spread of VOUT over the last TAIL of the hold shows whether the
  // level the next edge is measured from has settled.
  task automatic ramp(input real from, input real to, input bit watch_low);
    real start, elapsed;
    start     = $realtime * 1e-9;
    tail_low  = 1e9;
    tail_high = -1e9;
    forever begin
      elapsed = $realtime * 1e-9 - start;
      if (elapsed >= edge_time + hold - 0.25 * DT) break;
      iload = elapsed < edge_time ? from + (to - from) * elapsed / edge_time : to;
      #(DT * 1e9);
      if (watch_low && vout < lowest)   lowest  = vout;
      if (!watch_low && vout > highest) highest = vout;
      if (elapsed >= edge_time + hold - TAIL) begin
        if (vout < tail_low)  tail_low  = vout;
        if (vout > tail_high) tail_high = vout;
      end
    end
  endtask

  initial begin
    void'($value$plusargs("vin=%f", vin_dc));
    void'($value$plusargs("low=%f", load_low));
    void'($value$plusargs("high=%f", load_high));
    void'($value$plusargs("edge=%f", edge_time));
    void'($value$plusargs("hold=%f", hold));
    void'($value$plusargs("mode=%d", mode_arg));
    void'($value$plusargs("trim_out=%d", out_code));
    void'($value$plusargs("trim_cb=%d", cb_code));
    if (mode_arg < 0 || mode_arg > 1 || out_code < 0 || out_code > 15 || cb_code < 0 || cb_code > 7)
      $fatal(1, "step_run: mode must be 0 or 1, trim_out 0 to 15 and trim_cb 0 to 7");
    if (load_low < 0.0 || load_high <= load_low || edge_time <= 0.0 || hold <= 0.0)
      $fatal(1, "step_run: need 0 <= low < high, and positive edge and hold");

    vin      = vin_dc;
    iload    = load_low;
    en       = 1'b1;
    mode     = mode_arg[0];
    trim_out = out_code[3:0];
    trim_cb  = cb_code[2:0];

    // DC level
    // The load changes half a step off the model's grid to avoid a race on
    // iload, as the supply does in psr_run.
    #((SETTLE_DC + 0.5 * DT) * 1e9);
    if (!(vout > 0.5 && vout < 1.5))
      $fatal(1, "step_run: model did not settle at DC, VOUT = %g V", vout);
    level_low = vout;

    // step up
    lowest = vout;
    ramp(load_low, load_high, 1'b1);
    level_high  = vout;
    ripple_high = tail_high - tail_low;

    // step back
    highest = vout;
    ramp(load_high, load_low, 1'b0);
    ripple_low = tail_high - tail_low;

    if (!(lowest > 0.0 && highest < vin_dc && vout > 0.5 && vout < 1.5))
      $fatal(1, "step_run: VOUT left its range, %g to %g V, %g V at the end", lowest, highest, vout);

    $display("model_vout_v = %.6f", level_low);
    $display("model_undershoot_mv = %.3f", (level_low - lowest) * 1e3);
    $display("model_overshoot_mv = %.3f", (highest - level_high) * 1e3);
    $display("model_load_regulation_mv = %.3f", (level_low - level_high) * 1e3);
    $display("model_recovery_error_mv = %.3f", (vout - level_low) * 1e3);
    $display("model_ripple_high_mv = %.3f", ripple_high * 1e3);
    $display("model_ripple_low_mv = %.3f", ripple_low * 1e3);
    $finish;
  end

endmodule
