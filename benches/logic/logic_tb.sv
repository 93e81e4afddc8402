`timescale 1ns / 1ps

package logic_bench_values;
  localparam real PeriodNs = 20_000.0;      // 50 kHz
  localparam real FirstRiseNs = 10_000.0;
  localparam real VrefV = 0.6;
  localparam real LsbV = 3.2e-3;
  localparam real HalfV = 1.6e-3;           // exactly half an LSB, so the residual window is centred
  localparam real OutMaxV = 1.1;
  localparam real PulsePeakNs = 2_000.0;    // CR-RC peaking time
  localparam real TauNominalS = 10e-6;      // replica time constant at code 6
  localparam int  DoneEdge = 23;            // rising edge after release that raises done
  localparam int  ShapingEdge = 12;         // rising edge after release that decides the last tcode bit
  localparam int  HoldEdges = 40;           // edges watched after done, more than a turn of the cycle counter
  localparam int  LimitCycles = 1_200;      // every case must finish within this many cycles
endpackage

module logic_case
  import logic_bench_values::*;
#(
  parameter string NAME = "",
  parameter int    INDEX = -1,              // appended to NAME when not negative
  parameter real   OFFSET_V = 0.0,
  parameter real   COMP_OFFSET_V = 0.0,
  parameter real   RELEASE_NS = 25_000.0,
  parameter real   REASSERT_NS = 0.0,       // second reset, none at 0
  parameter real   RERELEASE_NS = 0.0,
  parameter int    PULSE_EDGE = 0,          // pulse peaks at the falling edge after this edge, none at 0
  parameter real   PULSE_V = 0.0,
  parameter real   TAU_POSITION = 6.5,      // replica target, as the code whose time constant meets it at CORNER 1
  parameter real   TAU_CORNER = 1.0,
  parameter int    TCMP_STUCK = -1,         // tcmp held at 0 or 1, the replica model at -1
  parameter int    TCODE = -1,              // tcode the case is placed for, checked against the model's
  parameter bit    TSEL_START = 1'b0,
  parameter real   TSEL_TOGGLE_NS = 0.0,    // tsel inverted at each of these times, none at 0
  parameter real   TSEL_TOGGLE2_NS = 0.0,
  parameter real   TSEL_TOGGLE3_NS = 0.0
) (
  input  logic clk,
  output logic finished,
  output logic failed
);

  logic       rst_n;
  logic       tsel;
  logic       comp;
  logic       tcmp;
  logic       replica_tcmp;
  logic       cmp_en;
  logic       tau_en;
  logic       csa_rst;
  logic       done;
  logic       tsel_q;
  logic [5:0] trim;
  logic [3:0] tcode;
  real        vref = VrefV;
  real        signal = 0.0;
  real        out;

  topqcal_logic logic_under_test (
    .clk, .rst_n, .tsel, .comp, .tcmp, .trim, .tcode, .tsel_q, .cmp_en, .tau_en, .csa_rst, .done
  );

  baseline_model #(
    .OFFSET_V(OFFSET_V), .LSB_V(LsbV), .HALF_V(HalfV), .OUT_MAX_V(OutMaxV), .COMP_OFFSET_V(COMP_OFFSET_V)
  ) model (
    .clk, .trim, .half_en(done), .cmp_en, .vref, .signal, .out, .comp
  );

  localparam real TargetS = TauNominalS * (0.76 + 0.04 * TAU_POSITION) / (0.76 + 0.04 * 6.0);

  tautrim_model #(
    .TAU_NOMINAL_S(TauNominalS), .CORNER(TAU_CORNER), .TARGET_S(TargetS)
  ) replica (
    .clk, .tau_en, .tcode, .tcmp(replica_tcmp)
  );

  assign tcmp = TCMP_STUCK < 0 ? replica_tcmp : TCMP_STUCK != 0;

  // EXPECTED CODE
  function automatic real magnitude(real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real residual(int code);
    return OFFSET_V - (code - 32) * LsbV - HalfV - COMP_OFFSET_V;
  endfunction

  function automatic int nearest_code();
    int best = 0;
    for (int code = 1; code < 64; code++)
      if (magnitude(residual(code)) < magnitude(residual(best))) best = code;
    return best;
  endfunction

  // The search must land on the highest code whose time constant is still below the target, or on 0.
  function automatic real replica_tau(int code);
    return TauNominalS * TAU_CORNER * (0.76 + 0.04 * code) / (0.76 + 0.04 * 6.0);
  endfunction

  function automatic int shaping_code();
    int best = 0;
    if (TCMP_STUCK >= 0) return TCMP_STUCK != 0 ? 15 : 0;
    for (int code = 1; code < 16; code++)
      if (replica_tau(code) < TargetS) best = code;
    return best;
  endfunction

  // tcode after a given edge: the bits decided so far, then the next trial bit
  function automatic logic [3:0] tcode_after(int edge_count, logic [3:0] final_code);
    int decided;
    decided = edge_count < 6 ? 0 : edge_count < 8 ? 1 : edge_count < 10 ? 2 : edge_count < ShapingEdge ? 3 : 4;
    return (final_code & (4'b1111 << (4 - decided))) | (4'b1000 >> decided);
  endfunction

  localparam real FinalReleaseNs = REASSERT_NS > 0.0 ? RERELEASE_NS : RELEASE_NS;

  string label;
  int    errors = 0;
  string first_error = "";
  int    expected;
  int    expected_tcode;
  bit    clipped;
  int    pulse_bit;
  bit    tcode_frozen = 1'b0;
  int    charges = 0;
  logic  mode_at_release;

  task automatic fail(string what);
    if (errors == 0) first_error = what;
    errors++;
  endtask

  // The reduction XOR tests for x because $isunknown of a concatenation can misread in Icarus 13.
  function automatic bit outputs_unknown();
    return (^{trim, tcode, tsel_q, cmp_en, tau_en, csa_rst, done}) === 1'bx;
  endfunction

  initial begin
    if (INDEX < 0) label = NAME;
    else label = $sformatf("%s_%0d", NAME, INDEX);
    expected = nearest_code();
    expected_tcode = shaping_code();
    if (TCODE >= 0 && expected_tcode != TCODE)
      fail($sformatf("case placed for tcode %0d, but the replica gives %0d", TCODE, expected_tcode));
    clipped = magnitude(residual(expected)) > LsbV / 2.0;
    pulse_bit = (PULSE_EDGE >= 17 && PULSE_EDGE <= 22) ? 22 - PULSE_EDGE : -1;
  end

  // RESET STIMULUS
  initial begin
    finished = 1'b0;
    failed = 1'b0;
    #1_000 rst_n = 1'b0;
    #(RELEASE_NS - $realtime) rst_n = 1'b1;
    if (REASSERT_NS > 0.0) begin
      #(REASSERT_NS - $realtime) rst_n = 1'b0;
      #(RERELEASE_NS - $realtime) rst_n = 1'b1;
    end
  end

  // MODE STIMULUS
  initial begin
    tsel = TSEL_START;
    if (TSEL_TOGGLE_NS > 0.0) #(TSEL_TOGGLE_NS - $realtime) tsel = ~tsel;
    if (TSEL_TOGGLE2_NS > 0.0) #(TSEL_TOGGLE2_NS - $realtime) tsel = ~tsel;
    if (TSEL_TOGGLE3_NS > 0.0) #(TSEL_TOGGLE3_NS - $realtime) tsel = ~tsel;
  end

  // RESET VALUES WHILE RST_N IS LOW
  task automatic expect_reset_values(string when);
    if (outputs_unknown()) fail({"unknown output in reset ", when});
    else if (trim !== 6'd32 || tcode !== 4'd8 || cmp_en !== 1'b0 || tau_en !== 1'b0 || csa_rst !== 1'b1
             || done !== 1'b0 || tsel_q !== tsel)
      fail($sformatf("reset values wrong %s (trim %0d tcode %0d tsel_q %b tsel %b cmp_en %b tau_en %b csa_rst %b done %b)",
                     when, trim, tcode, tsel_q, tsel, cmp_en, tau_en, csa_rst, done));
  endtask

  always @(negedge rst_n) #1 if (rst_n === 1'b0) expect_reset_values("after rst_n falls");
  always @(posedge clk) #1 if (rst_n === 1'b0 && $realtime > 1_000) expect_reset_values("at a clock edge");

  // MODE LATCH
  // tsel_q follows tsel while rst_n is low and must not move while it is high. No stimulus changes tsel
  // on a release.
  always @(posedge rst_n) mode_at_release = tsel;
  always @(tsel)
    if (rst_n === 1'b0) #1 if (tsel_q !== tsel) fail($sformatf("tsel_q %b does not follow tsel in reset", tsel_q));
  always @(tsel_q) if (rst_n === 1'b1) fail($sformatf("tsel_q moved to %b while rst_n is high", tsel_q));

  // FROZEN SHAPING CODE AND REPLICA CHARGES
  always @(tcode) if (tcode_frozen) fail($sformatf("tcode moved to %0d after edge 11", tcode));
  always @(posedge tau_en) if ($realtime > FinalReleaseNs) charges++;

  // DETECTOR PULSE
  // The sample grid is shifted by 5 ns from the clock so that no update coincides with a comparator edge.
  initial if (PULSE_EDGE > 0) begin
    #(FinalReleaseNs - $realtime);
    repeat (PULSE_EDGE) @(posedge clk);
    #(PeriodNs / 2.0 - PulsePeakNs + 5.0);
    for (real time_ns = 0.0; time_ns < 30 * PulsePeakNs; time_ns += 20.0) begin
      signal = PULSE_V * (time_ns / PulsePeakNs) * $exp(1.0 - time_ns / PulsePeakNs);
      #20;
    end
    signal = 0.0;
  end

  // SEQUENCE AFTER THE LAST RELEASE
  initial begin
    int   code;
    real  error_v;

    #(FinalReleaseNs - $realtime);
    for (int edge_count = 1; edge_count <= DoneEdge + HoldEdges; edge_count++) begin
      @(posedge clk);
      #1;
      if (outputs_unknown()) begin
        fail($sformatf("unknown output after edge %0d", edge_count));
        continue;
      end

      if (csa_rst !== (edge_count < 5))
        fail($sformatf("csa_rst %b after edge %0d", csa_rst, edge_count));
      if (cmp_en !== (edge_count >= 17 && edge_count < DoneEdge))
        fail($sformatf("cmp_en %b after edge %0d", cmp_en, edge_count));
      if (done !== (edge_count >= DoneEdge))
        fail($sformatf("done %b after edge %0d", done, edge_count));
      if (edge_count <= 17 && trim !== 6'd32)
        fail($sformatf("trim %0d before the search, edge %0d", trim, edge_count));
      if (tsel_q !== mode_at_release)
        fail($sformatf("tsel_q %b after edge %0d, tsel was %b at release", tsel_q, edge_count, mode_at_release));

      // The replica charges in cycles 4, 6, 8 and 10, and each following edge decides one tcode bit.
      if (tau_en !== (edge_count >= 5 && edge_count <= 11 && edge_count % 2 == 1))
        fail($sformatf("tau_en %b after edge %0d", tau_en, edge_count));
      if (tcode !== tcode_after(edge_count, expected_tcode[3:0]))
        fail($sformatf("tcode %0d after edge %0d, expected %0d (final %0d)",
                       tcode, edge_count, tcode_after(edge_count, expected_tcode[3:0]), expected_tcode));
      if (edge_count == ShapingEdge) tcode_frozen = 1'b1;

      if (edge_count == DoneEdge) begin
        code = trim;

        // A pulse only raises out, so it can set the bit decided under its peak but no bit above it,
        // and the code can never fall below the code found without it.
        if (pulse_bit >= 0) begin
          if ((code >> (pulse_bit + 1)) != (expected >> (pulse_bit + 1)))
            fail($sformatf("pulse on bit %0d moved a higher bit (code %0d, %0d without pulse)",
                           pulse_bit, code, expected));
          if (code < expected)
            fail($sformatf("pulse lowered the code to %0d from %0d", code, expected));
        end else begin
          if (code != expected) fail($sformatf("code %0d, expected %0d", code, expected));
          error_v = model.baseline - (vref + COMP_OFFSET_V);
          if (!clipped && magnitude(error_v) > LsbV / 2.0)
            fail($sformatf("baseline %.3f mV from the trip point", error_v * 1e3));
        end
      end

      if (edge_count > DoneEdge && trim != code)
        fail($sformatf("code moved to %0d after done, edge %0d", trim, edge_count));
    end

    if (charges != 4) fail($sformatf("tau_en rose %0d times after release", charges));

    failed = errors > 0;
    finished = 1'b1;
    if (errors > 0) $display("FAIL %s: %s (%0d checks failed)", label, first_error, errors);
  end

  initial begin
    #(LimitCycles * PeriodNs);
    if (finished !== 1'b1) $display("FAIL %s: did not finish within %0d cycles", label, LimitCycles);
  end

endmodule

module logic_tb;
  import logic_bench_values::*;

  // CASE POSITIONS
  // A case is placed by the code at which its residual with the half cell on would be zero.
  function automatic real offset_for(real position, real comp_offset);
    return (position - 32.0) * LsbV + HalfV + comp_offset;
  endfunction

  // Time in a cycle of a case released at 25 us, whose cycle 0 starts at 30 us
  function automatic real in_cycle(int cycle, real after_ns);
    return FirstRiseNs + (cycle + 1) * PeriodNs + after_ns;
  endfunction

  localparam int Sweeps = 3 * 64;
  localparam int Others = 21;
  localparam int ShapingSweeps = 16 + 2 * 15;
  localparam int ShapingOthers = 6;
  localparam int ModeCases = 6;
  localparam int ResetCases = 3;
  localparam int Shaping = Sweeps + Others;
  localparam int Mode = Shaping + ShapingSweeps + ShapingOthers;
  localparam int Reset = Mode + ModeCases;
  localparam int Cases = Reset + ResetCases;

  logic clk = 1'b0;
  logic [Cases-1:0] finished;
  logic [Cases-1:0] failed;

  always #(PeriodNs / 2.0) clk = ~clk;

  // EVERY CODE AT BOTH DECISION EDGES AND CENTRED
  // 0.48 LSB from centre puts out within 0.02 LSB of the comparator trip at this code or the next.
  for (genvar code = 0; code < 64; code++) begin : sweep
    logic_case #(.NAME("near_trip_code"), .INDEX(code), .OFFSET_V(offset_for(code - 0.48, 0.0)))
      near_trip (.clk, .finished(finished[3 * code]), .failed(failed[3 * code]));
    logic_case #(.NAME("centred_code"), .INDEX(code), .OFFSET_V(offset_for(code, 0.0)))
      centred (.clk, .finished(finished[3 * code + 1]), .failed(failed[3 * code + 1]));
    logic_case #(.NAME("near_next_trip_code"), .INDEX(code), .OFFSET_V(offset_for(code + 0.48, 0.0)))
      near_next_trip (.clk, .finished(finished[3 * code + 2]), .failed(failed[3 * code + 2]));
  end

  // CLIPPED CODES
  logic_case #(.NAME("clip_low_just_past"), .OFFSET_V(offset_for(-0.7, 0.0)))
    clip_low_just_past (.clk, .finished(finished[Sweeps + 0]), .failed(failed[Sweeps + 0]));
  logic_case #(.NAME("clip_low_150mv"), .OFFSET_V(-0.150))
    clip_low_150mv (.clk, .finished(finished[Sweeps + 1]), .failed(failed[Sweeps + 1]));
  logic_case #(.NAME("clip_high_just_past"), .OFFSET_V(offset_for(63.7, 0.0)))
    clip_high_just_past (.clk, .finished(finished[Sweeps + 2]), .failed(failed[Sweeps + 2]));
  logic_case #(.NAME("clip_high_150mv"), .OFFSET_V(0.150))
    clip_high_150mv (.clk, .finished(finished[Sweeps + 3]), .failed(failed[Sweeps + 3]));

  // COMPARATOR OFFSET
  logic_case #(.NAME("comp_offset_plus"), .COMP_OFFSET_V(1.9e-3), .OFFSET_V(offset_for(20.3, 1.9e-3)))
    comp_offset_plus (.clk, .finished(finished[Sweeps + 4]), .failed(failed[Sweeps + 4]));
  logic_case #(.NAME("comp_offset_minus"), .COMP_OFFSET_V(-1.9e-3), .OFFSET_V(offset_for(44.8, -1.9e-3)))
    comp_offset_minus (.clk, .finished(finished[Sweeps + 5]), .failed(failed[Sweeps + 5]));

  // RESET TIMING
  // Rising clock edges fall at 10 us plus whole periods.
  logic_case #(.NAME("reset_held_1000_cycles"), .OFFSET_V(offset_for(27.2, 0.0)),
               .RELEASE_NS(FirstRiseNs + 1000 * PeriodNs + 5_000.0))
    reset_held_long (.clk, .finished(finished[Sweeps + 6]), .failed(failed[Sweeps + 6]));
  logic_case #(.NAME("release_1ns_before_edge"), .OFFSET_V(offset_for(37.1, 0.0)), .RELEASE_NS(49_999.0))
    release_before_edge (.clk, .finished(finished[Sweeps + 7]), .failed(failed[Sweeps + 7]));
  logic_case #(.NAME("release_1ns_after_edge"), .OFFSET_V(offset_for(37.1, 0.0)), .RELEASE_NS(50_001.0))
    release_after_edge (.clk, .finished(finished[Sweeps + 8]), .failed(failed[Sweeps + 8]));
  logic_case #(.NAME("release_in_clock_high"), .OFFSET_V(offset_for(12.4, 0.0)), .RELEASE_NS(55_000.0))
    release_in_clock_high (.clk, .finished(finished[Sweeps + 9]), .failed(failed[Sweeps + 9]));
  logic_case #(.NAME("reset_again_mid_search"), .OFFSET_V(offset_for(41.3, 0.0)), .RELEASE_NS(25_000.0),
               .REASSERT_NS(FirstRiseNs + 19 * PeriodNs + 3_000.0), .RERELEASE_NS(FirstRiseNs + 24 * PeriodNs - 1.0))
    reset_again_mid_search (.clk, .finished(finished[Sweeps + 10]), .failed(failed[Sweeps + 10]));
  logic_case #(.NAME("reset_again_after_done"), .OFFSET_V(offset_for(9.6, 0.0)), .RELEASE_NS(25_000.0),
               .REASSERT_NS(FirstRiseNs + 30 * PeriodNs + 12_000.0), .RERELEASE_NS(FirstRiseNs + 33 * PeriodNs + 1.0))
    reset_again_after_done (.clk, .finished(finished[Sweeps + 11]), .failed(failed[Sweeps + 11]));

  // PULSE DURING THE SEARCH
  // A full-scale pulse (300 mV) peaks on one falling edge. done must still rise at edge 23 with every
  // output known and the code frozen after it. A peak on a decision may set that bit, but no higher
  // bit may change and the code never falls below the code found without the pulse. A peak outside
  // the six decisions must leave the code alone. Code 0 is used on the decisions, so every such pulse moves it.
  for (genvar edge_number = 17; edge_number <= 22; edge_number++) begin : pulse_on_decision
    logic_case #(.NAME("pulse_on_decision_edge"), .INDEX(edge_number), .OFFSET_V(offset_for(0.0, 0.0)),
                 .PULSE_EDGE(edge_number), .PULSE_V(0.300))
      pulse (.clk, .finished(finished[Sweeps + 12 + edge_number - 17]), .failed(failed[Sweeps + 12 + edge_number - 17]));
  end
  logic_case #(.NAME("pulse_in_csa_wait"), .OFFSET_V(offset_for(26.0, 0.0)), .PULSE_EDGE(10), .PULSE_V(0.300))
    pulse_in_csa_wait (.clk, .finished(finished[Sweeps + 18]), .failed(failed[Sweeps + 18]));
  logic_case #(.NAME("pulse_after_done"), .OFFSET_V(offset_for(26.0, 0.0)), .PULSE_EDGE(25), .PULSE_V(0.300))
    pulse_after_done (.clk, .finished(finished[Sweeps + 19]), .failed(failed[Sweeps + 19]));
  logic_case #(.NAME("pulse_clipped_on_msb"), .OFFSET_V(offset_for(20.0, 0.0)), .PULSE_EDGE(17), .PULSE_V(1.0))
    pulse_clipped_on_msb (.clk, .finished(finished[Sweeps + 20]), .failed(failed[Sweeps + 20]));

  // EVERY SHAPING CODE AND BOTH SIDES OF EVERY CODE BOUNDARY
  // The target sits half a code above the code's time constant, or 0.005 code either side of it.
  for (genvar code = 0; code < 16; code++) begin : shaping_sweep
    logic_case #(.NAME("shaping_code"), .INDEX(code), .OFFSET_V(offset_for(30.0, 0.0)),
                 .TAU_POSITION(code + 0.5), .TCODE(code))
      centred (.clk, .finished(finished[Shaping + code]), .failed(failed[Shaping + code]));
  end
  for (genvar code = 1; code < 16; code++) begin : shaping_boundary
    logic_case #(.NAME("shaping_just_below_code"), .INDEX(code), .OFFSET_V(offset_for(30.0, 0.0)),
                 .TAU_POSITION(code - 0.005), .TCODE(code - 1))
      below (.clk, .finished(finished[Shaping + 14 + 2 * code]), .failed(failed[Shaping + 14 + 2 * code]));
    logic_case #(.NAME("shaping_just_above_code"), .INDEX(code), .OFFSET_V(offset_for(30.0, 0.0)),
                 .TAU_POSITION(code + 0.005), .TCODE(code))
      above (.clk, .finished(finished[Shaping + 15 + 2 * code]), .failed(failed[Shaping + 15 + 2 * code]));
  end

  // SHAPING COMPARATOR SENSE AND RANGE
  // A replica that is always too fast must end at 15 and one that is always too slow at 0. A corner
  // beyond either end of the range clips there.
  localparam int ShapingOther = Shaping + ShapingSweeps;
  logic_case #(.NAME("shaping_tcmp_stuck_high"), .OFFSET_V(offset_for(33.0, 0.0)), .TCMP_STUCK(1), .TCODE(15))
    shaping_tcmp_stuck_high (.clk, .finished(finished[ShapingOther + 0]), .failed(failed[ShapingOther + 0]));
  logic_case #(.NAME("shaping_tcmp_stuck_low"), .OFFSET_V(offset_for(33.0, 0.0)), .TCMP_STUCK(0), .TCODE(0))
    shaping_tcmp_stuck_low (.clk, .finished(finished[ShapingOther + 1]), .failed(failed[ShapingOther + 1]));
  logic_case #(.NAME("shaping_clip_slow_corner"), .OFFSET_V(offset_for(18.6, 0.0)), .TAU_CORNER(1.45), .TCODE(0))
    shaping_clip_slow_corner (.clk, .finished(finished[ShapingOther + 2]), .failed(failed[ShapingOther + 2]));
  logic_case #(.NAME("shaping_clip_fast_corner"), .OFFSET_V(offset_for(47.2, 0.0)), .TAU_CORNER(0.70), .TCODE(15))
    shaping_clip_fast_corner (.clk, .finished(finished[ShapingOther + 3]), .failed(failed[ShapingOther + 3]));
  logic_case #(.NAME("shaping_slow_corner"), .OFFSET_V(offset_for(22.1, 0.0)), .TAU_CORNER(1.15), .TCODE(3))
    shaping_slow_corner (.clk, .finished(finished[ShapingOther + 4]), .failed(failed[ShapingOther + 4]));
  logic_case #(.NAME("shaping_fast_corner"), .OFFSET_V(offset_for(39.9, 0.0)), .TAU_CORNER(0.87), .TCODE(10))
    shaping_fast_corner (.clk, .finished(finished[ShapingOther + 5]), .failed(failed[ShapingOther + 5]));

  // MODE CHANGES
  // tsel moves before, during and after the searches. tsel_q must hold the level latched in reset until
  // rst_n is low again, and then follow tsel at once.
  logic_case #(.NAME("tsel_high_throughout"), .OFFSET_V(offset_for(35.4, 0.0)), .TSEL_START(1'b1))
    tsel_high_throughout (.clk, .finished(finished[Mode + 0]), .failed(failed[Mode + 0]));
  logic_case #(.NAME("tsel_rises_in_reset"), .OFFSET_V(offset_for(14.7, 0.0)), .TSEL_TOGGLE_NS(15_000.0))
    tsel_rises_in_reset (.clk, .finished(finished[Mode + 1]), .failed(failed[Mode + 1]));
  logic_case #(.NAME("tsel_moves_in_csa_wait"), .OFFSET_V(offset_for(29.3, 0.0)),
               .TSEL_TOGGLE_NS(in_cycle(2, 5_000.0)))
    tsel_moves_in_csa_wait (.clk, .finished(finished[Mode + 2]), .failed(failed[Mode + 2]));
  logic_case #(.NAME("tsel_moves_in_shaping_search"), .OFFSET_V(offset_for(44.0, 0.0)), .TSEL_START(1'b1),
               .TSEL_TOGGLE_NS(in_cycle(6, 5_000.0)), .TSEL_TOGGLE2_NS(in_cycle(9, 15_000.0)))
    tsel_moves_in_shaping_search (.clk, .finished(finished[Mode + 3]), .failed(failed[Mode + 3]));
  logic_case #(.NAME("tsel_moves_in_baseline_search"), .OFFSET_V(offset_for(7.3, 0.0)),
               .TSEL_TOGGLE_NS(in_cycle(19, 12_000.0)))
    tsel_moves_in_baseline_search (.clk, .finished(finished[Mode + 4]), .failed(failed[Mode + 4]));
  logic_case #(.NAME("tsel_moves_after_done_then_reset"), .OFFSET_V(offset_for(52.8, 0.0)), .TSEL_START(1'b1),
               .TSEL_TOGGLE_NS(in_cycle(26, 4_000.0)), .REASSERT_NS(in_cycle(30, 3_000.0)),
               .TSEL_TOGGLE2_NS(in_cycle(31, 5_000.0)), .RERELEASE_NS(in_cycle(33, 1.0)),
               .TSEL_TOGGLE3_NS(in_cycle(40, 15_000.0)))
    tsel_moves_after_done_then_reset (.clk, .finished(finished[Mode + 5]), .failed(failed[Mode + 5]));

  // RESET DURING THE SEARCHES
  logic_case #(.NAME("reset_again_while_replica_charges"), .OFFSET_V(offset_for(23.6, 0.0)), .TAU_POSITION(11.5),
               .REASSERT_NS(in_cycle(6, 5_000.0)), .RERELEASE_NS(in_cycle(9, 15_000.0)))
    reset_again_while_replica_charges (.clk, .finished(finished[Reset + 0]), .failed(failed[Reset + 0]));
  logic_case #(.NAME("reset_again_after_shaping_decision"), .OFFSET_V(offset_for(40.2, 0.0)), .TAU_POSITION(2.5),
               .REASSERT_NS(in_cycle(7, 15_000.0)), .RERELEASE_NS(in_cycle(12, -1.0)))
    reset_again_after_shaping_decision (.clk, .finished(finished[Reset + 1]), .failed(failed[Reset + 1]));
  logic_case #(.NAME("reset_again_late_in_baseline_search"), .OFFSET_V(offset_for(61.4, 0.0)),
               .TAU_POSITION(9.5), .REASSERT_NS(in_cycle(21, 15_000.0)), .RERELEASE_NS(in_cycle(25, 10_000.0)))
    reset_again_late_in_baseline_search (.clk, .finished(finished[Reset + 2]), .failed(failed[Reset + 2]));

  // TALLY
  initial begin
    int failures;

    failures = 0;

    for (int cycle = 0; cycle < LimitCycles && (&finished) !== 1'b1; cycle++) @(posedge clk);
    #(PeriodNs);

    for (int index = 0; index < Cases; index++)
      if (finished[index] !== 1'b1 || failed[index] !== 1'b0) failures++;
    $display("cases run: %0d", Cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
