// Successive-approximation search of the four-bit shaping-time code against the replica.
module shaping_search (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [4:0] cycle,
  input  logic       tcmp,     // replica faster than its target
  output logic [3:0] tcode,
  output logic       tau_en
);

  // SEQUENCE
  localparam logic [4:0] ChargeStart = 5'd4;   // first replica charge
  localparam logic [4:0] SearchEnd   = 5'd11;  // cycle whose first edge decides the LSB
  localparam logic [3:0] MidCode     = 4'b1000;

  logic [3:0] trial;
  logic       charge;

  // The replica charges in every even cycle from 4 to 10 and each following edge decides one bit.
  assign charge = cycle >= ChargeStart && cycle < SearchEnd && !cycle[0];

  // BIT UNDER TEST
  always_comb begin
    trial = '0;
    if (tau_en) trial = 4'b0001 << ((SearchEnd - cycle) >> 1);
  end

  // CODE AND REPLICA ENABLE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tcode  <= MidCode;
      tau_en <= 1'b0;
    end else begin
      tau_en <= charge;

      // Keep the trial bit when the replica is still faster than its target, then try the next one
      if (tau_en) tcode <= (tcode & ~trial) | (tcmp ? trial : 4'b0) | (trial >> 1);
    end
  end

endmodule
