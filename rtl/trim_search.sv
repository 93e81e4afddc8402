// Power-up successive-approximation search of the six-bit baseline trim code.
module trim_search (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       comp,     // out above vref
  output logic [5:0] trim,
  output logic       cmp_en,
  output logic       csa_rst,
  output logic       done
);

  // SEQUENCE
  localparam logic [4:0] ResetEnd    = 5'd4;   // first wait cycle with csa_rst low
  localparam logic [4:0] SearchStart = 5'd16;  // first comparison cycle
  localparam logic [4:0] SearchEnd   = 5'd22;  // cycle whose first edge decides the LSB
  localparam logic [5:0] MidCode     = 6'b100000;

  // The counter holds the cycle that the next rising edge starts. rst_n is not
  // synchronised, because only the counter LSB changes at the first edge after
  // release and a release too close to that edge delays the sequence by one cycle.
  logic [4:0] cycle;
  logic [5:0] trial;

  // BIT UNDER TEST
  always_comb begin
    trial = '0;
    if (cmp_en) trial = 6'b000001 << (SearchEnd - cycle);
  end

  // CYCLE COUNTER AND OUTPUTS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle   <= '0;
      trim    <= MidCode;
      cmp_en  <= 1'b0;
      csa_rst <= 1'b1;
      done    <= 1'b0;
    end else if (!done) begin
      cycle <= cycle + 5'd1;

      if (cycle == ResetEnd) csa_rst <= 1'b0;

      if (cycle == SearchStart) begin
        trim   <= MidCode;
        cmp_en <= 1'b1;
      end

      // Keep the trial bit when out is still above vref, then try the next one
      if (cmp_en) begin
        trim <= (trim & ~trial) | (comp ? trial : 6'b0) | (trial >> 1);
        if (cycle == SearchEnd) begin
          cmp_en <= 1'b0;
          done   <= 1'b1;
        end
      end
    end
  end

endmodule
