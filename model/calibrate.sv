`timescale 1us / 1ns

module calibrate;

  real gain_open = 1.0e6;
  real feedback_ratio = 0.01;
  real offset_v = 0.0;
  real trim_step_v = -170.0e-6;
  real shift_steps = 0.5;
  real residual_v = 0.0;
  real vdd_v = 1.8;
  real ref_v = 0.3;
  real offset_from_v = -12.0e-3;
  real offset_to_v = 12.0e-3;
  integer points = 0;
  string record;
  integer file = 0;

  logic calclk = 1'b1;
  logic rst_n;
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

  // 10 khz, rising at 0
  always #50 calclk = ~calclk;

  // reset released at 150 us, a record line every 10 us
  task automatic power_up();
    if (file != 0) $fdisplay(file, "time_us out_v trim cal done");
    for (int tick = 0; tick < 110; tick++) begin
      if (tick == 15) rst_n = 1'b1;
      #10;
      if (file != 0) $fdisplay(file, "%0.1f %0.6f %0d %0d %0d", $realtime, out_v, trim, cal, done);
    end
    if (!done) $fatal(1, "calibration did not end");
    $display("model_code = %0d", trim);
    $display("model_prechop_uv = %0.3f", prechop_v * 1e6);
  endtask

  // reset over one rising edge, released on a falling one; done comes on the ninth rising edge
  task automatic sweep();
    if (points < 2) $fatal(1, "a sweep needs at least two points");
    if (file == 0) $fatal(1, "a sweep needs +record");
    $fdisplay(file, "offset_v code prechop_v");
    for (int point = 0; point < points; point++) begin
      offset_v = offset_from_v + (offset_to_v - offset_from_v) * point / (points - 1);
      rst_n = 1'b0;
      repeat (2) @(negedge calclk);
      rst_n = 1'b1;
      repeat (10) @(posedge calclk);
      if (!done) $fatal(1, "no done at offset %g", offset_v);
      $fdisplay(file, "%.9e %0d %.9e", offset_v, trim, prechop_v);
    end
    $display("points = %0d", points);
  endtask

  // driven at time zero, so the asynchronous reset sees an edge
  initial begin
    rst_n = 1'b0;
    void'($value$plusargs("gain_open=%f", gain_open));
    void'($value$plusargs("feedback_ratio=%f", feedback_ratio));
    void'($value$plusargs("offset_v=%f", offset_v));
    void'($value$plusargs("trim_step_v=%f", trim_step_v));
    void'($value$plusargs("shift_steps=%f", shift_steps));
    void'($value$plusargs("residual_v=%f", residual_v));
    void'($value$plusargs("vdd_v=%f", vdd_v));
    void'($value$plusargs("ref_v=%f", ref_v));
    void'($value$plusargs("offset_from_v=%f", offset_from_v));
    void'($value$plusargs("offset_to_v=%f", offset_to_v));
    void'($value$plusargs("points=%d", points));
    if ($value$plusargs("record=%s", record)) begin
      file = $fopen(record, "w");
      if (file == 0) $fatal(1, "cannot write %s", record);
    end

    if (points > 0)
      sweep();
    else
      power_up();

    if (file != 0) $fclose(file);
    $finish;
  end

endmodule
