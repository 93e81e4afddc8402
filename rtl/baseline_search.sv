// Power-up successive-approximation search of the six-bit baseline trim code.
module baseline_search (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [4:0] cycle,
  input  logic       comp,     // out above vref
  output logic [5:0] trim,
  output logic       cmp_en,
  output logic       done
);

  // SEQUENCE
  localparam logic [4:0] SearchStart = 5'd16;  // first comparison cycle
  localparam logic [4:0] SearchEnd   = 5'd22;  // cycle whose first edge decides the LSB
  localparam logic [5:0] MidCode     = 6'b100000;

  logic [5:0] trial;

  // BIT UNDER TEST
  always_comb begin
    trial = '0;
    if (cmp_en) trial = 6'b000001 << (SearchEnd - cycle);
  end

  // CODE, COMPARATOR ENABLE AND DONE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim   <= MidCode;
      cmp_en <= 1'b0;
      done   <= 1'b0;
    end else if (!done) begin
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
