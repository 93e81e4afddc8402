// Real-number model of the trimmed baseline at out and of the comparator that watches it.
module baseline_model #(
  parameter real OFFSET_V = 0.0,       // untrimmed baseline minus vref at mid code, half cell off
  parameter real LSB_V = 0.0,          // baseline fall for one code step
  parameter real HALF_V = 0.0,         // baseline fall while the half-unit cell is on
  parameter real OUT_MAX_V = 0.0,      // follower clip
  parameter real COMP_OFFSET_V = 0.0   // comparator trip point minus vref
) (
  input  logic       clk,
  input  logic [5:0] trim,
  input  logic       half_en,
  input  logic       cmp_en,
  input  real        vref,
  input  real        signal,
  output real        out,
  output logic       comp
);

  localparam real MidCode = 32.0;

  real baseline;

  // TRIM DAC AND FOLLOWER CLIP
  assign baseline = vref + OFFSET_V - (real'(trim) - MidCode) * LSB_V - (half_en ? HALF_V : 0.0);
  assign out = (baseline + signal > OUT_MAX_V) ? OUT_MAX_V : baseline + signal;

  // COMPARATOR
  // A real baseline cannot carry x, so an unknown code or enable makes the decision unknown instead.
  // The reduction XOR tests for x because $isunknown of a concatenation can misread in Icarus 13.
  // comp starts unknown, as the latch does at power-up.
  always_ff @(negedge clk) begin
    if (cmp_en !== 1'b0) begin
      if ((^{cmp_en, trim, half_en}) === 1'bx) comp <= 1'bx;
      else comp <= out > vref + COMP_OFFSET_V;
    end
  end

endmodule
