// Testbench of the channel model: calibration from reset, then one detector pulse.
module model_bench #(
  parameter real GAIN_V_PER_C = 0.0,
  parameter real TAU_D_S = 0.0,
  parameter real TAU_I_S = 0.0,
  parameter real FOLLOWER_GAIN = 0.0,
  parameter real STEP_S = 10e-9,
  parameter real OFFSET_V = 0.0,
  parameter real LSB_V = 0.0,
  parameter real HALF_V = 0.0,
  parameter real OUT_MAX_V = 0.0,
  parameter real COMP_OFFSET_V = 0.0,
  parameter int  TSEL = 0,
  parameter int  TCODE_FIT = 6,
  parameter real TAU_REPLICA_S = 0.0,
  // The clock's high half over ln 2 unless the bench fits the replica's threshold
  parameter real TAU_TARGET_S = 10e-6 / 0.6931471805599453
);
  timeunit 1ns;
  timeprecision 1ps;

  localparam real ElectronC = 1.602e-19;
  localparam real PulseWidthS = 20e-9;
  localparam real VrefV = 0.6;
  localparam real ClockHalfS = 10e-6;  // 50 kHz

  real     vdd = 1.8;
  real     vss = 0.0;
  real     vref = VrefV;
  real     in = 0.0;
  real     out;
  logic    clk = 1'b0;
  logic    rst_n = 1'b0;
  logic    tsel = TSEL != 0;
  logic    done;

  real     charge_e;
  realtime pulse_at;
  bit      recording = 1'b0;

  topqcal_model #(
    .GAIN_V_PER_C(GAIN_V_PER_C), .TAU_D_S(TAU_D_S), .TAU_I_S(TAU_I_S),
    .FOLLOWER_GAIN(FOLLOWER_GAIN), .STEP_S(STEP_S), .OFFSET_V(OFFSET_V),
    .LSB_V(LSB_V), .HALF_V(HALF_V), .OUT_MAX_V(OUT_MAX_V), .COMP_OFFSET_V(COMP_OFFSET_V),
    .TSEL_FIT(TSEL), .TCODE_FIT(TCODE_FIT), .TAU_REPLICA_S(TAU_REPLICA_S), .TAU_TARGET_S(TAU_TARGET_S)
  ) dut (
    .vdd(vdd), .vss(vss), .in(in), .out(out), .vref(vref),
    .clk(clk), .rst_n(rst_n), .tsel(tsel), .done(done)
  );

  // CLOCK AND RESET
  // 50 kHz, first rising edge at 10 us, rst_n released at 20 us
  initial begin
    #(ClockHalfS * 1s);
    forever begin
      clk = 1'b1;
      #(ClockHalfS * 1s);
      clk = 1'b0;
      #(ClockHalfS * 1s);
    end
  end

  initial begin
    #20us;
    rst_n = 1'b1;
  end

  // WAVEFORM
  always @(out) if (recording) $display("wave %.9e %.9e", $realtime / 1s, out);

  // SEQUENCE
  initial begin
    if (!$value$plusargs("charge_e=%f", charge_e)) $fatal(1, "model_bench: no +charge_e");

    fork
      wait (done === 1'b1);
      begin
        #2ms;
        $fatal(1, "model_bench: the search did not finish");
      end
    join_any
    disable fork;

    #50us;
    $display("code %0d", dut.trim);
    $display("tcode %0d", dut.tcode);
    $display("tsel_q %0d", dut.tsel_q);
    $display("baseline %.9e", out);
    $display("vref %.9e", vref);

    if (charge_e > 0.0) begin
      pulse_at = $realtime;
      $display("pulse %.9e", pulse_at / 1s);
      recording = 1'b1;
      $display("wave %.9e %.9e", $realtime / 1s, out);
      #0.5ns;
      in = charge_e * ElectronC / PulseWidthS;
      #(PulseWidthS * 1s);
      in = 0.0;
      #40us;
      recording = 1'b0;
    end

    $display("end");
    $finish;
  end

endmodule
