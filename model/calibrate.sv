`timescale 1us / 1ns

module calibrate;

  localparam real period = 100.0;
  localparam real first_edge = 20.0;
  localparam real reset_release = 12.0;
  localparam real record_end = 1040.0;
  localparam real record_step = 1.0;
  localparam real done_timeout = 20 * period;

  real gain_open;
  real feedback_ratio;
  real offset_v;
  real trim_step_v;
  real shift_steps;
  real residual_v;
  real vdd_v;
  real ref_v;
  real offset_from_v = -12.0e-3;
  real offset_to_v = 12.0e-3;
  integer points = 0;
  string record;
  integer file = 0;

  logic calclk = 1'b0;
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

  // 10 khz, first rising edge at 20 us
  initial begin
    #(first_edge);
    forever begin
      calclk = 1'b1;
      #(period / 2) calclk = 1'b0;
      #(period / 2);
    end
  end

  // every parameter must be given: a missing or misspelled name stops the run, and so does
  // a value that is not a number, which $value$plusargs would read as zero with a warning
  function automatic real required(input string name);
    string text;
    string rest;
    real value;
    if (!$value$plusargs({name, "=%s"}, text))
      $fatal(1, "parameter +%s= is missing", name);
    if ($sscanf(text, "%f%s", value, rest) != 1)
      $fatal(1, "parameter %s: '%s' is not a number", name, text);
    return value;
  endfunction

  task automatic wait_done(input real timeout, output logic ended);
    fork
      wait (done === 1'b1);
      #(timeout);
    join_any
    disable fork;
    ended = done === 1'b1;
  endtask

  // reset released at 12 us, a record line every microsecond
  task automatic power_up();
    if (file != 0) $fdisplay(file, "time_us out_v trim cal done");
    fork
      #(reset_release) rst_n = 1'b1;
    join_none
    while ($realtime < record_end) begin
      #(record_step);
      if (file != 0) $fdisplay(file, "%0.1f %0.6f %0d %0d %0d", $realtime, out_v, trim, cal, done);
    end
    if (done !== 1'b1) $fatal(1, "calibration did not end by %0.1f us", record_end);
    $display("model_code = %0d", trim);
    $display("model_prechop_uv = %0.3f", prechop_v * 1e6);
  endtask

  // reset held over a rising edge and released on a falling one, then each point waits for done
  task automatic sweep();
    logic ended;
    if (points < 2) $fatal(1, "a sweep needs at least two points");
    if (file == 0) $fatal(1, "a sweep needs +record");
    $fdisplay(file, "offset_v code prechop_v");
    for (int point = 0; point < points; point++) begin
      offset_v = offset_from_v + (offset_to_v - offset_from_v) * point / (points - 1);
      rst_n = 1'b0;
      @(posedge calclk);
      @(negedge calclk);
      if (done !== 1'b0) $fatal(1, "reset left done at %b", done);
      rst_n = 1'b1;
      wait_done(done_timeout, ended);
      if (!ended) $fatal(1, "no done at offset %g", offset_v);
      $fdisplay(file, "%.9e %0d %.9e", offset_v, trim, prechop_v);
    end
    $display("points = %0d", points);
  endtask

  // driven at time zero, so the asynchronous reset sees an edge
  initial begin
    rst_n = 1'b0;
    gain_open = required("gain_open");
    feedback_ratio = required("feedback_ratio");
    offset_v = required("offset_v");
    trim_step_v = required("trim_step_v");
    shift_steps = required("shift_steps");
    residual_v = required("residual_v");
    vdd_v = required("vdd_v");
    ref_v = required("ref_v");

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
