`timescale 1us / 1ns

// power-up calibration of the model, as in the system bench
module calibrate;

  real gain_open = 1.0e6;
  real feedback_ratio = 0.01;
  real offset_v = 0.0;
  real trim_step_v = -170.0e-6;
  real shift_steps = 0.5;
  real residual_v = 0.0;
  real vdd_v = 1.8;
  real ref_v = 0.3;
  string record;
  integer file = 0;

  logic calclk = 1'b0;
  logic rst_n = 1'b0;
  real out_v;
  real prechop_v;
  logic [6:0] trim;
  logic cal;
  logic done;

  vinull_model dut (
    .gain_open      (gain_open),
    .feedback_ratio (feedback_ratio),
    .offset_v       (offset_v),
    .trim_step_v    (trim_step_v),
    .shift_steps    (shift_steps),
    .residual_v     (residual_v),
    .vdd_v          (vdd_v),
    .ref_v          (ref_v),
    .vin_v          (0.0),
    .chopping       (1'b0),
    .calclk         (calclk),
    .rst_n          (rst_n),
    .out_v          (out_v),
    .prechop_v      (prechop_v),
    .trim           (trim),
    .cal            (cal),
    .done           (done)
  );

  // 10 khz calclk, rising at 0; reset released at 150 us
  always #50 calclk = ~calclk;
  initial #150 rst_n = 1'b1;

  initial begin
    calclk = 1'b1;
    void'($value$plusargs("gain_open=%f", gain_open));
    void'($value$plusargs("feedback_ratio=%f", feedback_ratio));
    void'($value$plusargs("offset_v=%f", offset_v));
    void'($value$plusargs("trim_step_v=%f", trim_step_v));
    void'($value$plusargs("shift_steps=%f", shift_steps));
    void'($value$plusargs("residual_v=%f", residual_v));
    void'($value$plusargs("vdd_v=%f", vdd_v));
    void'($value$plusargs("ref_v=%f", ref_v));
    if ($value$plusargs("record=%s", record)) begin
      file = $fopen(record, "w");
      if (file == 0) $fatal(1, "cannot write %s", record);
      $fdisplay(file, "time_us out_v trim cal done");
    end
  end

  // record every 10 us
  always #10 if (file != 0) $fdisplay(file, "%0.1f %0.6f %0d %0d %0d", $realtime, out_v, trim, cal, done);

  initial begin
    #1100;
    if (!done) $fatal(1, "calibration did not end");
    $display("model_code = %0d", trim);
    $display("model_prechop_uv = %0.3f", prechop_v * 1e6);
    if (file != 0) begin
      $fclose(file);
      file = 0;
    end
    $finish;
  end

endmodule
