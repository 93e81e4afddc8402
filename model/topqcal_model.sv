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
  parameter real COMP_OFFSET_V = 0.0,
  parameter int  TSEL_FIT = 0,         // mode of the pulse parameters, 0 for 2 us, 1 for 1 us
  parameter int  TCODE_FIT = 6,        // shaping-time code of the fitted time constants
  parameter real TAU_REPLICA_S = 0.0,  // replica time constant at TCODE_FIT
  parameter real TAU_TARGET_S = 0.0    // replica threshold as a time constant, from the clock's high half
) (
  input  real  vdd,                    // supplies are ports only, the model takes them as in range
  input  real  vss,
  input  real  in,                     // detector signal current (A)
  output real  out,
  input  real  vref,
  input  logic clk,
  input  logic rst_n,
  input  logic tsel,                   // low 2 us, high 1 us
  output logic done
);
  timeunit 1ns;
  timeprecision 1ps;

  localparam real Base = 0.76;         // resistance at code 0 over nominal
  localparam real Step = 0.04;         // resistance step for one code
  localparam real NominalCode = 6.0;

  logic [5:0] trim;
  logic [3:0] tcode;
  logic       tsel_q;
  logic       cmp_en;
  logic       tau_en;
  logic       csa_rst;
  logic       comp;
  logic       tcmp;
  real        csa_in;
  real        signal;

  // CALIBRATION LOGIC
  topqcal_logic calibration (
    .clk(clk), .rst_n(rst_n), .tsel(tsel), .comp(comp), .tcmp(tcmp),
    .trim(trim), .tcode(tcode), .tsel_q(tsel_q), .cmp_en(cmp_en), .tau_en(tau_en), .csa_rst(csa_rst),
    .done(done)
  );

  // SHAPING-TIME REPLICA
  tautrim_model #(
    .TAU_NOMINAL_S(TAU_REPLICA_S * (Base + Step * NominalCode) / (Base + Step * TCODE_FIT)),
    .CORNER(1.0), .TARGET_S(TAU_TARGET_S)
  ) replica (
    .clk(clk), .tau_en(tau_en), .tcode(tcode), .tcmp(tcmp)
  );

  // The pulse parameters hold for one mode only, so a calibration in the other mode is an error.
  always @(posedge done)
    if (tsel_q !== (TSEL_FIT != 0))
      $error("topqcal_model: tsel_q is %b, and the pulse parameters are fitted with tsel %0d", tsel_q, TSEL_FIT);

  // SIGNAL PATH
  // The CSA in reset sinks the detector current through its reset switch, so that charge never reaches the shaper.
  always @(in or csa_rst) csa_in = csa_rst ? 0.0 : in;

  pulse_model #(
    .GAIN_V_PER_C(GAIN_V_PER_C), .TAU_D_S(TAU_D_S), .TAU_I_S(TAU_I_S),
    .FOLLOWER_GAIN(FOLLOWER_GAIN), .STEP_S(STEP_S), .TCODE_FIT(TCODE_FIT)
  ) pulse (
    .in_current(csa_in), .tcode(tcode), .signal(signal)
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
