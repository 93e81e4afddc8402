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


# PULSE MODEL IN ICARUS
PULSE_BENCH = """
module pulse_bench;
  timeunit 1ns;
  timeprecision 1ps;
  real in_current = 0.0;
  real signal;
  pulse_model #(.GAIN_V_PER_C(@GAIN@), .TAU_D_S(14e-6), .TAU_I_S(0.6e-6), .FOLLOWER_GAIN(0.5)) dut (
    .in_current(in_current), .signal(signal));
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

    def simulate(self, gain):
        source = os.path.join(os.path.dirname(os.path.abspath(__file__)), "pulse_model.sv")
        with tempfile.TemporaryDirectory() as directory:
            bench = os.path.join(directory, "pulse_bench.sv")
            with open(bench, "w") as handle:
                handle.write(PULSE_BENCH.replace("@GAIN@", gain))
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


if __name__ == "__main__":
    os.environ.setdefault("TMPDIR", "/tmp")
    unittest.main()
