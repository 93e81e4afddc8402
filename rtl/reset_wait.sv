// Cycle counter, CSA reset and shaping-mode latch of the power-up sequence.
module reset_wait (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       tsel,
  input  logic       done,
  output logic [4:0] cycle,
  output logic       tsel_q,
  output logic       csa_rst
);

  localparam logic [4:0] ResetEnd = 5'd4;   // first wait cycle with csa_rst low

  // MODE LATCH
  // Transparent while rst_n is low, so a change of tsel takes effect only through a new calibration.
  always_latch begin
    if (!rst_n) tsel_q = tsel;
  end

  // CYCLE COUNTER
  // The counter holds the cycle that the next rising edge starts. rst_n is not
  // synchronised, because only the counter LSB changes at the first edge after
  // release and a release too close to that edge delays the sequence by one cycle.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle   <= '0;
      csa_rst <= 1'b1;
    end else if (!done) begin
      cycle <= cycle + 5'd1;
      if (cycle == ResetEnd) csa_rst <= 1'b0;
    end
  end

endmodule
