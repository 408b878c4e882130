`timescale 1us / 1ns

module sar_bench;

  localparam real period = 100.0;
  localparam real trim_step_v = -170.0e-6;
  localparam real shift_steps = 0.5;

  // offsets sit a quarter step off a threshold, so every decision has at least 42 uV to spare
  localparam real threshold_distance = 0.25;
  localparam real least_margin = 0.1;

  logic calclk = 1'b0;
  logic rst_n;
  real offset_v = 0.0;
  real out_v;
  real prechop_v;
  logic [6:0] trim;
  logic cal;
  logic done;

  int failures = 0;
  int cases = 0;
  string moment = "";

  vinull_model model (
    .gain_open      (1.0e6),
    .feedback_ratio (0.01),
    .offset_v       (offset_v),
    .trim_step_v    (trim_step_v),
    .shift_steps    (shift_steps),
    .residual_v     (0.0),
    .vdd_v          (1.8),
    .ref_v          (0.3),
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

  always #(period / 2) calclk = ~calclk;

  // cal and done edges
  int cal_changes = 0;
  int done_changes = 0;
  realtime cal_rise = 0;
  realtime cal_fall = 0;

  always @(cal) begin
    cal_changes++;
    if (cal === 1'b1)
      cal_rise = $realtime;
    else
      cal_fall = $realtime;
  end

  always @(done) done_changes++;

  // ideal search
  function automatic real calibration_offset(real offset, int code);
    return offset + trim_step_v * (code - 64 - shift_steps);
  endfunction

  function automatic int trial_code(real offset, int trial_bit);
    int code = 0;
    for (int b = 6; b > trial_bit; b--)
      if (calibration_offset(offset, code | (1 << b)) > 0.0)
        code = code | (1 << b);
    return trial_bit < 0 ? code : code | (1 << trial_bit);
  endfunction

  function automatic int final_code(real offset);
    int code = 0;
    for (int c = 0; c < 128; c++)
      if (calibration_offset(offset, c) > 0.0)
        code = c;
    return code;
  endfunction

  function automatic int expected_trim(real offset, int edges);
    if (edges <= 2)
      return 64;
    else if (edges <= 8)
      return trial_code(offset, 8 - edges);
    else
      return final_code(offset);
  endfunction

  // a decision near its threshold would test the comparator model, not the sar
  task automatic vet(real offset, int intended);
    real distance;
    for (int b = 6; b >= 0; b--) begin
      distance = calibration_offset(offset, trial_code(offset, b)) / trim_step_v;
      if (distance < least_margin && distance > -least_margin)
        $fatal(1, "offset %0.3f mV: trial of bit %0d lies %0.3f steps from its threshold", offset * 1e3, b, distance);
    end
    if (trial_code(offset, -1) != final_code(offset) || final_code(offset) != intended)
      $fatal(1, "offset %0.3f mV: search ends at %0d, largest code at %0d, case meant for %0d",
             offset * 1e3, trial_code(offset, -1), final_code(offset), intended);
  endtask

  // checks
  task automatic check(string what, int expected, logic [31:0] got);
    if (got !== expected) begin
      failures++;
      $display("fail: offset %0.3f mV, %s: %s expected %0d, got %0d", offset_v * 1e3, moment, what, expected, got);
    end
  endtask

  task automatic check_outputs(int trim_code, logic cal_level, logic done_level);
    check("trim", trim_code, trim);
    check("cal", cal_level, cal);
    check("done", done_level, done);
  endtask

  // reset, asserted between edges
  task automatic hold_reset(real offset);
    #(0.3 * period) rst_n = 1'b0;
    offset_v = offset;
    #1 moment = "reset asserted";
    check_outputs(64, 1'b0, 1'b0);

    for (int edges = 1; edges <= 2; edges++) begin
      @(posedge calclk) #1;
      moment = $sformatf("edge %0d in reset", edges);
      check_outputs(64, 1'b0, 1'b0);
    end
  endtask

  // release and follow the search for a number of calclk edges
  task automatic search(int edges);
    realtime first_edge = 0;

    #(0.3 * period) rst_n = 1'b1;
    cal_changes = 0;
    done_changes = 0;
    cal_rise = 0;
    cal_fall = 0;
    #1 moment = "after release";
    check_outputs(64, 1'b0, 1'b0);

    for (int count = 1; count <= edges; count++) begin
      @(posedge calclk);
      if (count == 1)
        first_edge = $realtime;
      #1 moment = $sformatf("edge %0d after release", count);
      check_outputs(expected_trim(offset_v, count), count <= 8, count >= 9);
    end

    if (edges > 9) begin
      moment = "whole search";
      check("cal changes", 2, cal_changes);
      check("done changes", 1, done_changes);
      check("cal rise after first edge, us", 0, int'(cal_rise - first_edge));
      check("cal high, us", int'(8 * period), int'(cal_fall - cal_rise));
    end
  endtask

  task automatic calibrate(real offset, int intended);
    vet(offset, intended);
    hold_reset(offset);
    search(12);
    cases++;
  endtask

  // offset a number of steps above the threshold between code - 1 and code
  function automatic real near_threshold(int code, real steps);
    return -trim_step_v * (code - 64 - shift_steps + steps);
  endfunction

  initial begin
    // applied inside time zero, so the asynchronous reset sees an edge
    rst_n <= 1'b0;

    // centre and beyond both ends of the trim range
    calibrate(0.0, 64);
    calibrate(-17.0e-3, 0);
    calibrate(-100.0e-3, 0);
    calibrate(17.0e-3, 127);
    calibrate(100.0e-3, 127);

    // either side of every threshold, the carries included
    for (int code = 1; code < 128; code++) begin
      calibrate(near_threshold(code, -threshold_distance), code - 1);
      calibrate(near_threshold(code, threshold_distance), code);
    end

    // reset in the middle of a search, then a new search from code 64
    vet(near_threshold(20, threshold_distance), 20);
    hold_reset(near_threshold(20, threshold_distance));
    search(5);
    calibrate(near_threshold(101, threshold_distance), 101);

    vet(near_threshold(96, -threshold_distance), 95);
    hold_reset(near_threshold(96, -threshold_distance));
    search(3);
    calibrate(near_threshold(96, -threshold_distance), 95);

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish(0);
  end

  initial begin
    #(300 * 16 * period);
    $fatal(1, "sar_bench: no end after %0t us", $realtime);
  end

endmodule
