`timescale 1ns / 1ps

module reset_tb;
  localparam real PeriodNs = 20_000.0;     // 50 kHz, rising edges at 10 us plus whole periods
  localparam int  RunEdges = 40;           // edges watched after each release, past done
  localparam int  ReportLimit = 10;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        tsel = 1'b0;
  logic        comp = 1'b0;
  logic        tcmp = 1'b0;
  logic [5:0]  trim;
  logic [3:0]  tcode;
  logic        tsel_q;
  logic        cmp_en;
  logic        tau_en;
  logic        csa_rst;
  logic        done;
  logic [15:0] lfsr = 16'hACE1;
  int          unknown_outputs = 0;
  int          samples = 0;

  topqcal_logic logic_under_test (
    .clk, .rst_n, .tsel, .comp, .tcmp, .trim, .tcode, .tsel_q, .cmp_en, .tau_en, .csa_rst, .done
  );

  always #(PeriodNs / 2.0) clk = ~clk;

  // COMPARATOR AND MODE STIMULUS
  // Both comparators decide on the falling edge. tsel moves a quarter period later, so that it also
  // changes while rst_n is low and while the clock is low.
  always @(negedge clk) begin
    lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    comp <= lfsr[0];
    tcmp <= lfsr[7];
  end

  always @(negedge clk) #(PeriodNs / 4.0) tsel <= lfsr[12];

  // OUTPUT CHECK
  task automatic check_outputs(string when);
    logic [14:0] outputs;
    int          unknown_bits;

    outputs = {trim, tcode, tsel_q, cmp_en, tau_en, csa_rst, done};
    unknown_bits = 0;
    foreach (outputs[bit_index])
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) unknown_bits++;
    samples++;
    if (unknown_bits > 0) begin
      if (unknown_outputs < ReportLimit)
        $display("UNKNOWN %s at %0d ns: trim %b tcode %b tsel_q %b cmp_en %b tau_en %b csa_rst %b done %b",
                 when, $time, trim, tcode, tsel_q, cmp_en, tau_en, csa_rst, done);
      unknown_outputs += unknown_bits;
    end
  endtask

  task automatic watch_edges(int count, string when);
    repeat (count) begin
      @(posedge clk);
      #1 check_outputs({when, ", after a rising edge"});
      @(negedge clk);
      #1 check_outputs({when, ", after a falling edge"});
    end
  endtask

  // SEQUENCE
  initial begin
    // Assert with the clock low and release in the low phase
    #1_000 rst_n = 1'b0;
    #1 check_outputs("rst_n just asserted");
    watch_edges(5, "in reset");
    #4_000 rst_n = 1'b1;
    watch_edges(RunEdges, "after release");

    // Assert after done with the clock high, release 1 ns after a rising edge
    @(posedge clk);
    #3_000 rst_n = 1'b0;
    #1 check_outputs("rst_n asserted after done");
    watch_edges(3, "in reset after done");
    @(posedge clk);
    #1 rst_n = 1'b1;
    #0.5 check_outputs("released after an edge");
    watch_edges(19, "in the search");

    // Assert mid-search, release 1 ns before a rising edge
    @(posedge clk);
    #3_000 rst_n = 1'b0;
    #1 check_outputs("rst_n asserted mid-search");
    watch_edges(3, "in reset mid-search");
    @(negedge clk);
    #(PeriodNs / 2.0 - 1.0) rst_n = 1'b1;
    #0.5 check_outputs("released before an edge");
    watch_edges(RunEdges, "after the last release");

    $display("samples checked: %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
