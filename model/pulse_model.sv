// Detector current to the CR-RC shaped pulse above the baseline, integrated at a fixed step.
module pulse_model #(
  parameter real GAIN_V_PER_C = 0.0,   // CSA step on csa_out per coulomb of signal charge
  parameter real TAU_D_S = 0.0,        // differentiator time constant at TCODE_FIT
  parameter real TAU_I_S = 0.0,        // integrator time constant at TCODE_FIT
  parameter real FOLLOWER_GAIN = 0.0,  // shaper and follower gain from the CR-RC response to out
  parameter real STEP_S = 10e-9,       // integration step of the model
  parameter int  TCODE_FIT = 6         // shaping-time code of the fitted time constants
) (
  input  real        in_current,       // signal current leaving the detector node (A)
  input  logic [3:0] tcode,            // shaping-time code on R_d and R_i
  output real        signal            // V above the baseline at out
);
  timeunit 1ns;
  timeprecision 1ps;

  // CHARGE
  // The current is integrated at each of its changes rather than at the step, so a
  // detector pulse shorter than the step still delivers its whole charge.
  real     charge = 0.0;               // C, up to the last change of the current
  real     current = 0.0;              // A, since the last change
  realtime changed_at = 0.0;

  function automatic real charge_at(input realtime now);
    return charge + current * (now - changed_at) / 1s;
  endfunction

  always @(in_current) begin
    charge = charge_at($realtime);
    current = in_current;
    changed_at = $realtime;
  end

  // SHAPING-TIME CODE
  // R_d and R_i scale alike with the code, so both time constants follow R(code) / R(TCODE_FIT) and the
  // peak factor of the CR-RC stays as fitted.
  localparam real Base = 0.76;         // resistance at code 0 over nominal
  localparam real Step = 0.04;         // resistance step for one code

  function automatic real resistance(input real code);
    return Base + Step * code;
  endfunction

  // CR-RC SHAPER
  real decay_d, decay_i;
  real transfer;                       // C_i's gain from d over one step
  real csa_out = 0.0;                  // CSA step, V
  real csa_out_last = 0.0;
  real differentiated = 0.0;           // across R_d
  real integrated = 0.0;               // on C_i
  logic [3:0] code_in_use = 'x;        // code of the present time constants

  function automatic void retime(input real scale);
    decay_d = $exp(-STEP_S / (TAU_D_S * scale));
    decay_i = $exp(-STEP_S / (TAU_I_S * scale));
    if (TAU_D_S == TAU_I_S) transfer = STEP_S / (TAU_I_S * scale) * decay_i;
    else transfer = TAU_D_S / (TAU_D_S - TAU_I_S) * (decay_d - decay_i);
  endfunction

  initial begin
    if (GAIN_V_PER_C <= 0.0 || TAU_D_S <= 0.0 || TAU_I_S <= 0.0 || FOLLOWER_GAIN <= 0.0 || STEP_S <= 0.0)
      $fatal(1, "pulse_model: every parameter must be positive");
    if (TCODE_FIT < 0 || TCODE_FIT > 15)
      $fatal(1, "pulse_model: TCODE_FIT must be a code from 0 to 15");
    retime(1.0);
    signal = 0.0;
  end

  // Each step is the exact CR-RC response over STEP_S, with the step of csa_out applied at its start,
  // so the peak does not depend on the step size. A new code takes effect at the start of a step, and an
  // unknown one, as before the logic's first clock edge in reset, keeps the time constants last set.
  always begin
    #(STEP_S * 1s);
    if ((^tcode) !== 1'bx && tcode !== code_in_use) begin
      code_in_use = tcode;
      retime(resistance(real'(tcode)) / resistance(real'(TCODE_FIT)));
    end
    csa_out = GAIN_V_PER_C * charge_at($realtime);
    differentiated = differentiated + (csa_out - csa_out_last);
    csa_out_last = csa_out;
    integrated = integrated * decay_i + differentiated * transfer;
    differentiated = differentiated * decay_d;
    signal = FOLLOWER_GAIN * integrated;
  end

endmodule
