// Real-number model of the shaping-time replica and of the comparator cell that times it.
module tautrim_model #(
  parameter real TAU_NOMINAL_S = 10e-6,  // replica time constant at code 6 and the typical corner
  parameter real CORNER = 1.0,           // time constant of this corner over the typical one
  parameter real TARGET_S = 10.2e-6      // comparator threshold as a time constant, half a step above code 6
) (
  input  logic       clk,
  input  logic       tau_en,
  input  logic [3:0] tcode,
  output logic       tcmp
);

  localparam real Base = 0.76;           // resistance at code 0 over nominal
  localparam real Step = 0.04;           // resistance step for one code
  localparam real NominalCode = 6.0;

  initial
    if (TAU_NOMINAL_S <= 0.0 || CORNER <= 0.0 || TARGET_S <= 0.0)
      $fatal(1, "tautrim_model: every parameter must be positive");

  // TIME CONSTANT
  function automatic real tau(input logic [3:0] code);
    return TAU_NOMINAL_S * CORNER * (Base + Step * real'(code)) / (Base + Step * NominalCode);
  endfunction

  // COMPARATOR
  // The replica charges through the high half of a cycle with tau_en high, and the decision is taken
  // on the falling edge and held until the next one. An unknown code or enable makes it unknown, and
  // tcmp starts unknown, as the latch does at power-up.
  always_ff @(negedge clk) begin
    if (tau_en !== 1'b0) begin
      if ((^{tau_en, tcode}) === 1'bx) tcmp <= 1'bx;
      else tcmp <= tau(tcode) < TARGET_S;
    end
  end

endmodule
