// Detector current to the CR-RC shaped pulse above the baseline, integrated at a fixed step.
module pulse_model #(
  parameter real GAIN_V_PER_C = 0.0,   // CSA step on csa_out per coulomb of signal charge
  parameter real TAU_D_S = 0.0,        // differentiator time constant
  parameter real TAU_I_S = 0.0,        // integrator time constant
  parameter real FOLLOWER_GAIN = 0.0,  // shaper and follower gain from the CR-RC response to out
  parameter real STEP_S = 10e-9        // integration step of the model
) (
  input  real in_current,              // signal current leaving the detector node (A)
  output real signal                   // V above the baseline at out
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

  // CR-RC SHAPER
  real decay_d, decay_i;
  real transfer;                       // C_i's gain from d over one step
  real csa_out = 0.0;                  // CSA step, V
  real csa_out_last = 0.0;
  real differentiated = 0.0;           // across R_d
  real integrated = 0.0;               // on C_i

  initial begin
    if (GAIN_V_PER_C <= 0.0 || TAU_D_S <= 0.0 || TAU_I_S <= 0.0 || FOLLOWER_GAIN <= 0.0 || STEP_S <= 0.0)
      $fatal(1, "pulse_model: every parameter must be positive");
    decay_d = $exp(-STEP_S / TAU_D_S);
    decay_i = $exp(-STEP_S / TAU_I_S);
    if (TAU_D_S == TAU_I_S) transfer = STEP_S / TAU_I_S * decay_i;
    else transfer = TAU_D_S / (TAU_D_S - TAU_I_S) * (decay_d - decay_i);
    signal = 0.0;
  end

  // Each step is the exact CR-RC response over STEP_S, with the step of csa_out applied at its start,
  // so the peak does not depend on the step size.
  always begin
    #(STEP_S * 1s);
    csa_out = GAIN_V_PER_C * charge_at($realtime);
    differentiated = differentiated + (csa_out - csa_out_last);
    csa_out_last = csa_out;
    integrated = integrated * decay_i + differentiated * transfer;
    differentiated = differentiated * decay_d;
    signal = FOLLOWER_GAIN * integrated;
  end

endmodule
