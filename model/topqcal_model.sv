// Real-number model of the topqcal channel for chip-level simulation.
module topqcal_model #(
  parameter real GAIN_V_PER_C = 0.0,
  parameter real TAU_D_S = 0.0,
  parameter real TAU_I_S = 0.0,
  parameter real FOLLOWER_GAIN = 0.0,
  parameter real STEP_S = 10e-9,
  parameter real OFFSET_V = 0.0,
  parameter real LSB_V = 0.0,
  parameter real HALF_V = 0.0,
  parameter real OUT_MAX_V = 0.0,
  parameter real COMP_OFFSET_V = 0.0
) (
  input  real  vdd,                    // supplies are ports only, the model takes them as in range
  input  real  vss,
  input  real  in,                     // detector signal current (A)
  output real  out,
  input  real  vref,
  input  logic clk,
  input  logic rst_n,
  output logic done
);
  timeunit 1ns;
  timeprecision 1ps;

  logic [5:0] trim;
  logic       cmp_en;
  logic       csa_rst;
  logic       comp;
  real        csa_in;
  real        signal;

  // SEARCH LOGIC
  trim_search search (
    .clk(clk), .rst_n(rst_n), .comp(comp),
    .trim(trim), .cmp_en(cmp_en), .csa_rst(csa_rst), .done(done)
  );

  // SIGNAL PATH
  // The CSA in reset sinks the detector current through its reset switch, so that charge never reaches the shaper.
  always @(in or csa_rst) csa_in = csa_rst ? 0.0 : in;

  pulse_model #(
    .GAIN_V_PER_C(GAIN_V_PER_C), .TAU_D_S(TAU_D_S), .TAU_I_S(TAU_I_S),
    .FOLLOWER_GAIN(FOLLOWER_GAIN), .STEP_S(STEP_S)
  ) pulse (
    .in_current(csa_in), .signal(signal)
  );

  // BASELINE, CLIP AND COMPARATOR
  baseline_model #(
    .OFFSET_V(OFFSET_V), .LSB_V(LSB_V), .HALF_V(HALF_V),
    .OUT_MAX_V(OUT_MAX_V), .COMP_OFFSET_V(COMP_OFFSET_V)
  ) baseline (
    .clk(clk), .trim(trim), .half_en(done), .cmp_en(cmp_en),
    .vref(vref), .signal(signal), .out(out), .comp(comp)
  );

endmodule
