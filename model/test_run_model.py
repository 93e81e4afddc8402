#!/usr/bin/env python3
import math
import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import run_model  # noqa: E402

TAU_D = 14e-6
TAU_I = 0.6e-6


def crrc_wave(amplitude, tau_d=TAU_D, tau_i=TAU_I, base=0.58, step=10e-9, stop=40e-6, pulse=10e-6):
    times = [k * step for k in range(int(round(stop / step)) + 1)]
    values = [base + amplitude * run_model.crrc_step_response(t - pulse, tau_d, tau_i) for t in times]
    return times, values


class PulseMeasure(unittest.TestCase):

    def test_known_peak_and_peaking(self):
        times, values = crrc_wave(0.2)
        base, peak, peaking = run_model.measure_pulse(times, values, 10e-6)
        self.assertAlmostEqual(base, 0.58, places=9)
        self.assertAlmostEqual(peak, 0.2 * run_model.crrc_peak_factor(TAU_D, TAU_I), delta=1e-6)
        self.assertAlmostEqual(peaking, run_model.crrc_peaking(TAU_D, TAU_I), delta=2e-9)

    def test_double_amplitude_doubles_peak(self):
        _, small, _ = run_model.measure_pulse(*crrc_wave(0.1), 10e-6)
        _, large, _ = run_model.measure_pulse(*crrc_wave(0.2), 10e-6)
        self.assertAlmostEqual(large / small, 2.0, places=6)

    def test_negative_pulse_fails(self):
        with self.assertRaises(run_model.BenchError):
            run_model.measure_pulse(*crrc_wave(-0.2), 10e-6)

    def test_pulse_outside_waveform_fails(self):
        with self.assertRaises(run_model.BenchError):
            run_model.measure_pulse(*crrc_wave(0.2), 45e-6)


class CrrcFormulas(unittest.TestCase):

    def test_peak_factor(self):
        # tau_d / tau_i = 2 peaks at 2 ln 2 tau_i with half of the step
        self.assertAlmostEqual(run_model.crrc_peak_factor(2.0, 1.0), 0.5, places=12)
        self.assertAlmostEqual(run_model.crrc_peaking(2.0, 1.0), 2.0 * math.log(2.0), places=12)

    def test_integrator_inverts_peaking(self):
        for tau_d, tau_i in ((14e-6, 0.6e-6), (5e-6, 1.3e-6)):
            peaking = run_model.crrc_peaking(tau_d, tau_i)
            self.assertAlmostEqual(run_model.integrator_for_peaking(peaking, tau_d) / tau_i, 1.0, places=6)

    def test_shape_fit_recovers_time_constants(self):
        for tau_d, tau_i in ((14e-6, 0.6e-6), (3.3e-6, 1.3e-6)):
            pulses = []
            for amplitude in (0.3, 0.1):
                times, values = crrc_wave(amplitude, tau_d, tau_i, base=0.0, pulse=0.0, stop=30e-6)
                peak = max(values)
                pulses.append((times, [v / peak for v in values]))
            fitted_d, fitted_i = run_model.fit_shape(pulses, run_model.crrc_peaking(tau_d, tau_i))
            self.assertAlmostEqual(fitted_d / tau_d, 1.0, delta=0.01)
            self.assertAlmostEqual(fitted_i / tau_i, 1.0, delta=0.01)


class PulseFit(unittest.TestCase):

    def test_gain_and_follower(self):
        gain, follower = 2.6e13, 0.56
        waves = {}
        for charge in run_model.FIT_CHARGES_E:
            step = gain * charge * run_model.ELECTRON_C
            times, out = crrc_wave(follower * step)
            csa_out = [0.57 + (step if t >= 10e-6 else 0.0) for t in times]
            waves[f"fit_{charge}.dat"] = (times, [out, csa_out])
        parameters, _ = run_model.fit_pulses(waves)
        self.assertAlmostEqual(parameters["GAIN_V_PER_C"] / gain, 1.0, places=6)
        self.assertAlmostEqual(parameters["FOLLOWER_GAIN"] / follower, 1.0, delta=0.005)
        self.assertAlmostEqual(parameters["TAU_D_S"] / TAU_D, 1.0, delta=0.01)
        self.assertAlmostEqual(parameters["TAU_I_S"] / TAU_I, 1.0, delta=0.01)

    def test_falling_csa_fails(self):
        waves = {}
        for charge in run_model.FIT_CHARGES_E:
            times, out = crrc_wave(0.1)
            waves[f"fit_{charge}.dat"] = (times, [out, [0.57 - (0.1 if t >= 10e-6 else 0.0) for t in times]])
        with self.assertRaises(run_model.BenchError):
            run_model.fit_pulses(waves)


def trim_wave(offset, lsb, half, sign=1.0):
    times, out, vref = [], [], []
    end = 0.0
    t = 0.0
    for k, (code, half_on) in enumerate(run_model.TRIM_POINTS):
        end += run_model.TRIM_FIRST_S if k == 0 else run_model.TRIM_SEGMENT_S
        level = 0.6 + offset - sign * (code - 32) * lsb - (half if half_on else 0.0)
        while t <= end + 1e-12:
            times.append(t)
            out.append(level)
            vref.append(0.6)
            t += 50e-9
    return {"trim_fit.dat": (times, [out, vref])}


class BaselineFit(unittest.TestCase):

    def test_known_baseline(self):
        parameters, _ = run_model.fit_baseline(trim_wave(-0.015, 0.0042, 0.002))
        self.assertAlmostEqual(parameters["OFFSET_V"], -0.015, delta=2e-4)
        self.assertAlmostEqual(parameters["LSB_V"], 0.0042, delta=1e-5)
        self.assertAlmostEqual(parameters["HALF_V"], 0.002, delta=2e-4)

    def test_rising_baseline_fails(self):
        with self.assertRaises(run_model.BenchError):
            run_model.fit_baseline(trim_wave(-0.015, 0.0042, 0.002, sign=-1.0))


class WaveFiles(unittest.TestCase):

    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".dat", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.remove, handle.name)
        return handle.name

    def test_reads_pairs(self):
        path = self.write("".join(f"{k}e-9 {k * 0.1} {k}e-9 {k * 0.2}\n" for k in range(5)))
        times, (first, second) = run_model.read_columns(path, 2)
        self.assertEqual(len(times), 5)
        self.assertAlmostEqual(second[4], 0.8)
        self.assertAlmostEqual(first[4], 0.4)

    def test_garbled_file_fails(self):
        path = self.write("0 0.1 0 0.2\n1e-9 nan? 1e-9 0.3\n2e-9 0.1 2e-9 0.2\n")
        with self.assertRaises(run_model.BenchError):
            run_model.read_columns(path, 2)

    def test_short_row_fails(self):
        path = self.write("0 0.1 0 0.2\n1e-9 0.1\n2e-9 0.1 2e-9 0.2\n")
        with self.assertRaises(run_model.BenchError):
            run_model.read_columns(path, 2)

    def test_missing_file_fails(self):
        with self.assertRaises(run_model.BenchError):
            run_model.read_columns("/nonexistent/wave.dat", 2)


class Mode(unittest.TestCase):

    def test_absent_is_low(self):
        self.assertEqual(run_model.mode_of(None), 0)

    def test_high_from_environment_and_header(self):
        self.assertEqual(run_model.mode_of("1"), 1)
        self.assertEqual(run_model.mode_of("1.0", "1.0"), 1)
        self.assertEqual(run_model.mode_of("0", "0.0"), 0)

    def test_garbled_mode_fails(self):
        for value in ("0.5", "2", "high", ""):
            with self.assertRaises(run_model.BenchError):
                run_model.mode_of(value)

    def test_header_disagreeing_fails(self):
        with self.assertRaises(run_model.BenchError):
            run_model.mode_of(None, "1.0")
        with self.assertRaises(run_model.BenchError):
            run_model.mode_of("1", "0")


class ReplicaTau(unittest.TestCase):

    def test_known_tau(self):
        figures = [("tcode", 5.0), ("tau_error_pct", 3.1), ("tau_us", 13.97)]
        self.assertAlmostEqual(run_model.replica_tau_of(figures), 13.97e-6, delta=1e-12)

    def test_missing_or_repeated_tau_fails(self):
        for figures in ([("tcode", 5.0)], [("tau_us", 13.97), ("tau_us", 13.97)]):
            with self.assertRaises(run_model.BenchError):
                run_model.replica_tau_of(figures)

    def test_tau_in_seconds_or_negative_fails(self):
        for tau in (13.97e-6, -13.97, 13970.0):
            with self.assertRaises(run_model.BenchError):
                run_model.replica_tau_of([("tau_us", tau)])


class Decks(unittest.TestCase):

    def test_channel_deck_carries_code_and_mode(self):
        deck = run_model.channel_deck("title", "h.spice", "c.spice", [(30000, "50n", "40u", "a.dat")], 12, 1)
        self.assertIn(".param qe=30000 tcode=12 tsel=1", deck.splitlines())
        self.assertIn("+ tcode3 tcode2 tcode1 tcode0 tsel_q tau_en tcmp topqcal", deck.splitlines())

    def test_trim_deck_drives_code_bits(self):
        for code, mode, expected in ((12, 0, ("high", "high", "low", "low", "low")),
                                     (3, 1, ("low", "low", "high", "high", "high"))):
            lines = run_model.trim_deck("h.spice", "c.spice", code, mode)[0].splitlines()
            for net, level in zip(("tcode3", "tcode2", "tcode1", "tcode0", "tsel_q"), expected):
                self.assertEqual([line.split()[1] for line in lines if line.split()[2:3] == [net]], [level], net)
            self.assertIn("Xtau vdd 0 clk tau_en done tcode3 tcode2 tcode1 tcode0 tcmp ib_tau tautrim", lines)


MODEL_OUTPUT = """code 28
tcode 5
tsel_q 0
baseline 5.998e-01
vref 6.0e-01
pulse 5.2e-04
wave 5.2e-04 5.998e-01
wave 5.3e-04 6.1e-01
wave 5.4e-04 6.2e-01
end
"""


class ModelOutput(unittest.TestCase):

    def test_known_output(self):
        found = run_model.parse_model_output(MODEL_OUTPUT, 75000)
        self.assertEqual((found["code"], found["tcode"], found["tsel_q"]), (28, 5, 0))
        self.assertEqual(len(found["wave"][0]), 3)

    def test_missing_tcode_fails(self):
        with self.assertRaises(run_model.BenchError):
            run_model.parse_model_output(MODEL_OUTPUT.replace("tcode 5\n", ""), 75000)

    def test_garbled_tcode_fails(self):
        with self.assertRaises(run_model.BenchError):
            run_model.parse_model_output(MODEL_OUTPUT.replace("tcode 5", "tcode 5x"), 75000)

    def test_error_line_fails(self):
        text = "ERROR: model/topqcal_model.sv:62: topqcal_model: tsel_q is 1\n" + MODEL_OUTPUT
        with self.assertRaises(run_model.BenchError):
            run_model.parse_model_output(text, 75000)

    def test_codes_must_agree(self):
        run = run_model.parse_model_output(MODEL_OUTPUT, 75000)
        self.assertEqual(run_model.model_tcode_of(run, 5, 0), 5)
        for code in (4, 6):
            with self.assertRaises(run_model.BenchError):
                run_model.model_tcode_of(run, code, 0)
        with self.assertRaises(run_model.BenchError):
            run_model.model_tcode_of(run, 5, 1)


# PULSE MODEL IN ICARUS
PULSE_BENCH = """
module pulse_bench;
  timeunit 1ns;
  timeprecision 1ps;
  real in_current = 0.0;
  real signal;
  logic [3:0] tcode = @TCODE@;
  pulse_model #(.GAIN_V_PER_C(@GAIN@), .TAU_D_S(14e-6), .TAU_I_S(0.6e-6), .FOLLOWER_GAIN(0.5),
    .TCODE_FIT(@FIT@)) dut (.in_current(in_current), .tcode(tcode), .signal(signal));
  initial begin
    #10.003us;
    in_current = 75000 * 1.602e-19 / 20e-9;
    #20ns;
    in_current = 0.0;
  end
  always @(signal) $display("wave %.9e %.9e", $realtime / 1s, signal);
  initial #40us $finish;
endmodule
"""


class PulseModelSimulation(unittest.TestCase):

    def simulate(self, gain, code="4'd6", fit="6"):
        source = os.path.join(os.path.dirname(os.path.abspath(__file__)), "pulse_model.sv")
        with tempfile.TemporaryDirectory() as directory:
            bench = os.path.join(directory, "pulse_bench.sv")
            with open(bench, "w") as handle:
                handle.write(PULSE_BENCH.replace("@GAIN@", gain).replace("@TCODE@", code).replace("@FIT@", fit))
            binary = os.path.join(directory, "pulse_bench.vvp")
            subprocess.run(["iverilog", "-g2012", "-o", binary, bench, source], check=True)
            result = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True)
        times, values = [0.0, 10.003e-6], [0.0, 0.0]
        for line in result.stdout.splitlines():
            fields = line.split()
            if fields and fields[0] == "wave":
                times.append(float(fields[1]))
                values.append(float(fields[2]))
        return result, times, values

    def test_peak_matches_formula(self):
        result, times, values = self.simulate("2.6e13")
        self.assertEqual(result.returncode, 0)
        _, peak, peaking = run_model.measure_pulse(times, values, 10.003e-6)
        step = 2.6e13 * 75000 * 1.602e-19
        self.assertAlmostEqual(peak / (0.5 * step * run_model.crrc_peak_factor(TAU_D, TAU_I)), 1.0, delta=0.0005)
        self.assertAlmostEqual(peaking / run_model.crrc_peaking(TAU_D, TAU_I), 1.0, delta=0.01)

    def test_unset_parameter_fails(self):
        result, _, _ = self.simulate("0.0")
        self.assertTrue(result.returncode != 0 or "every parameter must be positive" in result.stdout)

    def test_code_scales_time_constants(self):
        # R(11) / R(6) = 1.20 and R(0) / R(6) = 0.76 stretch and shrink both time constants alike
        for code, scale in (("4'd11", 1.20), ("4'd0", 0.76)):
            result, times, values = self.simulate("2.6e13", code)
            self.assertEqual(result.returncode, 0)
            _, peak, peaking = run_model.measure_pulse(times, values, 10.003e-6)
            step = 2.6e13 * 75000 * 1.602e-19
            expected = run_model.crrc_peaking(TAU_D * scale, TAU_I * scale)
            self.assertAlmostEqual(peaking / expected, 1.0, delta=0.01)
            self.assertAlmostEqual(peak / (0.5 * step * run_model.crrc_peak_factor(TAU_D, TAU_I)), 1.0, delta=0.001)

    def test_fit_code_sets_the_reference(self):
        # Fitted at code 11 and run at code 6, the time constants shrink by R(6) / R(11)
        result, times, values = self.simulate("2.6e13", "4'd6", "11")
        _, _, peaking = run_model.measure_pulse(times, values, 10.003e-6)
        expected = run_model.crrc_peaking(TAU_D / 1.2, TAU_I / 1.2)
        self.assertAlmostEqual(peaking / expected, 1.0, delta=0.01)

    def test_unknown_code_keeps_fitted_time_constants(self):
        result, times, values = self.simulate("2.6e13", "4'bx")
        self.assertEqual(result.returncode, 0)
        _, _, peaking = run_model.measure_pulse(times, values, 10.003e-6)
        self.assertAlmostEqual(peaking / run_model.crrc_peaking(TAU_D, TAU_I), 1.0, delta=0.01)

    def test_fit_code_out_of_range_fails(self):
        result, _, _ = self.simulate("2.6e13", "4'd6", "16")
        self.assertTrue(result.returncode != 0 or "TCODE_FIT must be a code" in result.stdout)


# REPLICA TARGET
class ReplicaTarget(unittest.TestCase):

    def test_clock_target_inside_the_bracket(self):
        self.assertEqual(run_model.replica_target(13.97e-6, 5), run_model.CLOCK_TARGET_S)

    def test_bracket_middle_when_the_clock_target_is_outside(self):
        # 0.9534 of the clock target at code 2; code 3 would be 0.9988 of it, still short
        tau = 0.9534 * run_model.CLOCK_TARGET_S
        target = run_model.replica_target(tau, 2)
        self.assertGreater(target, tau)
        self.assertLess(target, tau * 0.88 / 0.84)
        self.assertAlmostEqual(target, tau * math.sqrt(0.88 / 0.84))

    def test_last_code_and_bad_inputs(self):
        self.assertEqual(run_model.replica_target(0.97 * run_model.CLOCK_TARGET_S, 15), run_model.CLOCK_TARGET_S)
        self.assertEqual(run_model.replica_target(1.10 * run_model.CLOCK_TARGET_S, 0), run_model.CLOCK_TARGET_S)
        self.assertNotEqual(run_model.replica_target(1.03 * run_model.CLOCK_TARGET_S, 15), run_model.CLOCK_TARGET_S)
        for tau, code in ((0.0, 5), (13e-6, 16), (13e-6, -1)):
            with self.assertRaises(run_model.BenchError):
                run_model.replica_target(tau, code)


# CHANNEL MODEL IN ICARUS
CHANNEL_PARAMETERS = {
    "GAIN_V_PER_C": 2.6e13, "TAU_D_S": TAU_D, "TAU_I_S": TAU_I, "FOLLOWER_GAIN": 0.56, "STEP_S": 10e-9,
    "OFFSET_V": -0.015, "LSB_V": 0.0042, "HALF_V": 0.0021, "OUT_MAX_V": 1.1, "COMP_OFFSET_V": 0.0,
    "TAU_REPLICA_S": 14.0e-6, "TAU_TARGET_S": 10e-6 / math.log(2.0), "TSEL": 0, "TCODE_FIT": 6,
}


class ChannelModelSimulation(unittest.TestCase):

    def simulate(self, charge_e=0, **changes):
        with tempfile.TemporaryDirectory() as directory:
            binary = run_model.compile_model(directory, "model_test", dict(CHANNEL_PARAMETERS, **changes))
            return run_model.run_model(binary, charge_e)

    def test_search_lands_on_the_fitted_code(self):
        # The target is 10 us / ln 2 = 14.43 us: 14.0 us at code 6 puts code 7 at 14.56 us, and 13.97 us at
        # code 5 puts code 6 at 14.55 us.
        self.assertEqual(self.simulate()["tcode"], 6)
        self.assertEqual(self.simulate(TCODE_FIT=5, TAU_REPLICA_S=13.97e-6)["tcode"], 5)

    def test_search_follows_the_replica(self):
        # 17 us at code 6 leaves codes up to 2 below the target, 11 us codes up to 13
        self.assertEqual(self.simulate(TAU_REPLICA_S=17e-6)["tcode"], 2)
        self.assertEqual(self.simulate(TAU_REPLICA_S=11e-6)["tcode"], 13)

    def test_pulse_follows_the_code_found(self):
        # The search lands on code 2, so the fitted time constants shrink by R(2) / R(6) = 0.84
        run = self.simulate(75000, TAU_REPLICA_S=17e-6)
        _, _, peaking = run_model.model_pulse(run)
        self.assertAlmostEqual(peaking / run_model.crrc_peaking(0.84 * TAU_D, 0.84 * TAU_I), 1.0, delta=0.01)

    def test_high_mode_reaches_the_logic(self):
        run = self.simulate(TSEL=1)
        self.assertEqual(run["tsel_q"], 1)
        self.assertEqual(run_model.model_tcode_of(run, 6, 1), 6)

    def test_unset_replica_fails(self):
        with self.assertRaises(run_model.BenchError):
            self.simulate(TAU_REPLICA_S=0.0)

    def test_other_mode_is_an_error(self):
        sources = [os.path.join(run_model.ROOT, source) for source in run_model.MODEL_SOURCES
                   if not source.endswith("model_bench.sv")]
        with tempfile.TemporaryDirectory() as directory:
            bench = os.path.join(directory, "mode_bench.sv")
            with open(bench, "w") as handle:
                handle.write(MODE_BENCH)
            binary = os.path.join(directory, "mode_bench.vvp")
            subprocess.run(["iverilog", "-g2012", "-o", binary, "-s", "mode_bench", bench] + sources, check=True)
            result = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True)
        self.assertIn("done", result.stdout)
        self.assertIn("fitted with tsel 0", result.stdout + result.stderr)


# Pulse parameters fitted in the 2 us mode, calibrated with tsel high
MODE_BENCH = """
module mode_bench;
  timeunit 1ns;
  timeprecision 1ps;
  real  out;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic done;
  topqcal_model #(
    .GAIN_V_PER_C(2.6e13), .TAU_D_S(14e-6), .TAU_I_S(0.6e-6), .FOLLOWER_GAIN(0.56), .OFFSET_V(-0.015),
    .LSB_V(0.0042), .HALF_V(0.0021), .OUT_MAX_V(1.1), .TSEL_FIT(0), .TCODE_FIT(6), .TAU_REPLICA_S(14e-6),
    .TAU_TARGET_S(14.43e-6)
  ) dut (
    .vdd(1.8), .vss(0.0), .in(0.0), .out(out), .vref(0.6), .clk(clk), .rst_n(rst_n), .tsel(1'b1), .done(done));
  always #10us clk = !clk;
  initial begin
    #20us rst_n = 1'b1;
    wait (done === 1'b1);
    #1us $display("done");
    $finish;
  end
  initial #2ms $finish;
endmodule
"""


if __name__ == "__main__":
    os.environ.setdefault("TMPDIR", "/tmp")
    unittest.main()
