`timescale 1us / 1ps

module sar_bench;

  localparam real period = 100.0;
  localparam real sar_delay = 0.5;
  localparam real trim_step_v = -170.0e-6;
  localparam real shift_steps = 0.5;

  // offsets sit a quarter step off a threshold, so every decision has at least 42 uV to spare
  localparam real threshold_distance = 0.25;
  localparam real least_margin = 0.1;

  // edges after release: two through the synchronizer, then cal for 8 periods
  localparam int start_edge = 3;
  localparam int search_edges = 8;

  // a release this close to a sar edge may or may not be taken by that edge
  localparam real race_window = 0.002;

  logic calclk = 1'b0;
  logic sar_clock;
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

  // the bench's own copy of the sar clock
  assign #(sar_delay) sar_clock = calclk;

  function automatic realtime next_sar_edge(realtime moment_time);
    realtime first = period / 2 + sar_delay;
    return first + period * ($floor((moment_time - first) / period) + 1);
  endfunction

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

  // search state between edges: known, and never cal high with no bit on trial
  always @(posedge sar_clock) begin
    #(period / 4);
    // icarus 13 flags any concatenation under $isunknown, so the bits are folded with ^ instead
    if ((^{model.search.sync_second, model.search.probe, cal, done, trim}) === 1'bx) begin
      failures++;
      $display("fail: unknown search state at %0.3f us: sync %b, probe %b, cal %b, done %b, trim %b", $realtime,
               model.search.sync_second, model.search.probe, cal, done, trim);
    end else if (cal && model.search.probe == 8'd0) begin
      failures++;
      $display("fail: cal high with no probe bit at %0.3f us", $realtime);
    end
  end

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

  // step counts edges as if cal rose on start_edge
  function automatic int expected_trim(real offset, int step);
    if (step <= start_edge + 1)
      return 64;
    else if (step < start_edge + search_edges)
      return trial_code(offset, start_edge + search_edges - 1 - step);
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

  // reset, asserted between edges; returns 1 us after a sar edge
  task automatic hold_reset(real offset);
    #(0.3 * period) rst_n = 1'b0;
    offset_v = offset;
    #1 moment = "reset asserted";
    check_outputs(64, 1'b0, 1'b0);

    for (int edges = 1; edges <= 2; edges++) begin
      @(posedge sar_clock) #1;
      moment = $sformatf("edge %0d in reset", edges);
      check_outputs(64, 1'b0, 1'b0);
    end
  endtask

  // late puts the release after the flops of a sar edge at the same time have run
  task automatic release_reset(realtime release_time, bit late);
    #(release_time - $realtime);
    cal_changes = 0;
    done_changes = 0;
    cal_rise = 0;
    cal_fall = 0;
    if (late)
      rst_n <= 1'b1;
    else
      rst_n = 1'b1;
  endtask

  // follow the search over a number of sar edges after release; cal may rise on any edge from earliest to latest
  task automatic follow(realtime release_time, int edges, int earliest, int latest);
    realtime first_edge = next_sar_edge(release_time);
    realtime edge_time;
    realtime start_time = 0;
    int start = 0;
    int step;

    #((first_edge - release_time) < 2.0 ? (first_edge - release_time) / 2 : 1.0);
    moment = "after release";
    check_outputs(64, 1'b0, 1'b0);

    for (int count = 1; count <= edges; count++) begin
      @(posedge sar_clock);
      edge_time = $realtime;
      if (count == 1 && edge_time != first_edge)
        $fatal(1, "sar edge at %0.6f us, expected at %0.6f us", edge_time, first_edge);
      #1 moment = $sformatf("edge %0d after release", count);
      if (start == 0 && cal === 1'b1) begin
        start = count;
        start_time = edge_time;
      end
      step = count - (start > 0 ? start : latest) + start_edge;
      check_outputs(expected_trim(offset_v, step),
                    step >= start_edge && step < start_edge + search_edges,
                    step >= start_edge + search_edges);
    end

    if (edges > latest + search_edges) begin
      moment = "whole search";
      if (start < earliest || start > latest) begin
        failures++;
        $display("fail: offset %0.3f mV, %s: cal rose on edge %0d after release, expected %0d to %0d",
                 offset_v * 1e3, moment, start, earliest, latest);
      end
      check("cal changes", 2, cal_changes);
      check("done changes", 1, done_changes);
      check("cal rise after its edge, ns", 0, int'((cal_rise - start_time) * 1e3));
      check("cal high, ns", int'(search_edges * period * 1e3), int'((cal_fall - cal_rise) * 1e3));
    end
  endtask

  // release between sar edges
  task automatic search(int edges);
    realtime release_time = $realtime + 0.3 * period;
    release_reset(release_time, 1'b0);
    follow(release_time, edges, start_edge, start_edge);
  endtask

  task automatic calibrate(real offset, int intended);
    vet(offset, intended);
    hold_reset(offset);
    search(start_edge + search_edges + 3);
    cases++;
  endtask

  // release at shift from a sar edge. unsettled forces the first synchronizer stage unknown
  // just after the edge and then to settled_level, the way a metastable flop resolves.
  logic settled_level;

  task automatic release_case(real offset, int intended, real shift, bit late, bit unsettled);
    realtime edge_time;
    realtime release_time;
    bit racing = shift <= race_window && shift >= -race_window;
    int earliest = racing && shift >= 0.0 ? start_edge - 1 : start_edge;
    int latest = racing && shift < 0.0 ? start_edge + 1 : start_edge;

    vet(offset, intended);
    hold_reset(offset);
    edge_time = $realtime - 1.0 + period;
    release_time = edge_time + shift;
    release_reset(release_time, late);

    fork
      follow(release_time, latest + search_edges + 2, earliest, latest);
      if (unsettled) begin
        #(edge_time + 0.001 - $realtime) force model.search.sync_first = 1'bx;
        #10 force model.search.sync_first = settled_level;
        release model.search.sync_first;
      end
    join
    cases++;
  endtask

  task automatic calibrate_release(real offset, int intended, real shift, bit late);
    release_case(offset, intended, shift, late, 1'b0);
  endtask

  task automatic calibrate_unsettled(real offset, int intended, logic level);
    settled_level = level;
    release_case(offset, intended, 0.0, 1'b0, 1'b1);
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
    search(start_edge + 4);
    calibrate(near_threshold(101, threshold_distance), 101);

    vet(near_threshold(96, -threshold_distance), 95);
    hold_reset(near_threshold(96, -threshold_distance));
    search(start_edge + 2);
    calibrate(near_threshold(96, -threshold_distance), 95);

    // release around a sar edge, inside the recovery window too
    calibrate_release(near_threshold(37, threshold_distance), 37, -10.0, 1'b0);
    calibrate_release(near_threshold(90, -threshold_distance), 89, -1.0, 1'b0);
    calibrate_release(near_threshold(5, threshold_distance), 5, -0.001, 1'b0);
    calibrate_release(near_threshold(64, -threshold_distance), 63, 0.0, 1'b0);
    calibrate_release(near_threshold(64, threshold_distance), 64, 0.0, 1'b1);
    calibrate_release(near_threshold(122, threshold_distance), 122, 0.001, 1'b0);
    calibrate_release(near_threshold(48, -threshold_distance), 47, 1.0, 1'b0);
    calibrate_release(near_threshold(17, -threshold_distance), 16, 10.0, 1'b0);
    calibrate_release(near_threshold(111, threshold_distance), 111, 0.5 * period, 1'b0);

    // first synchronizer stage unsettled after a release at the edge, resolving either way
    calibrate_unsettled(near_threshold(77, threshold_distance), 77, 1'b0);
    calibrate_unsettled(near_threshold(77, -threshold_distance), 76, 1'b1);

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish(0);
  end

  initial begin
    #(400 * 20 * period);
    $fatal(1, "sar_bench: no end after %0t us", $realtime);
  end

endmodule
