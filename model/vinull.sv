`timescale 1us / 1ns

// real-number model of vinull: voltages in volts, times from calclk
module vinull_model (
  // parameters, from block simulations at one corner
  input  real        gain_open,       // open-loop dc gain, V/V
  input  real        feedback_ratio,  // R1 / (R1 + Rf)
  input  real        offset_v,        // input offset at code 64, choppers held, V
  input  real        trim_step_v,     // input offset change for one code up, V
  input  real        shift_steps,     // trim shift in calibration, codes down
  input  real        residual_v,      // input offset left while chopping, V
  input  real        vdd_v,
  input  real        ref_v,

  input  real        vin_v,           // inp - ref, V
  input  logic       chopping,        // chop clock running
  input  logic       calclk,
  input  logic       rst_n,
  output real        out_v,
  output real        prechop_v,       // input offset with the choppers held, V
  output logic [6:0] trim,
  output logic       cal,
  output logic       done
);

  real closed_gain;
  real offset_cal_v;
  real open_out_v;
  real closed_out_v;
  logic decision;
  logic sar_clock;

  // the sar runs on a copy of calclk delayed by 0.5 us, after the comparator has evaluated
  assign #0.5 sar_clock = calclk;

  sar search (
    .clk   (sar_clock),
    .rst_n (rst_n),
    .cmp   (decision),
    .trim  (trim),
    .cal   (cal),
    .done  (done)
  );

  // offset-binary trim
  always @* begin
    prechop_v    = offset_v + trim_step_v * (real'(trim) - 64.0);
    offset_cal_v = prechop_v - trim_step_v * shift_steps;
  end

  // calibration: open loop, inputs on ref
  always @* open_out_v = limit(ref_v + gain_open * offset_cal_v);

  // amplification: closed loop, finite gain
  always @* begin
    closed_gain  = gain_open / (1.0 + gain_open * feedback_ratio);
    closed_out_v = limit(ref_v + closed_gain * (vin_v + (chopping ? residual_v : prechop_v)));
  end

  always @* out_v = cal ? open_out_v : closed_out_v;

  // comparator: evaluates on the rising calclk edge in calibration, holds otherwise
  initial decision = 1'b0;
  always @(posedge calclk)
    if (cal)
      decision <= out_v > ref_v;

  function automatic real limit(input real v);
    if (v > vdd_v)
      return vdd_v;
    else if (v < 0.0)
      return 0.0;
    else
      return v;
  endfunction

endmodule
