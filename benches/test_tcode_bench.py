#!/usr/bin/env python3
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import tcode_bench as bench


class Parameters(unittest.TestCase):
    def test_header_values(self):
        header = "* tt tsel=1.0\n.param MC_MM_SWITCH=0\n.temp 27\n.param vdd=1.8\n.param tsel=1.0\n"
        self.assertEqual(bench.header_parameters(header), {"mc_mm_switch": "0", "vdd": "1.8", "tsel": "1.0"})

    def test_override_named_only(self):
        line = ".param qe=150000 tcode=6 tsel=0 xtsel=3 tau={2*tsel}"
        self.assertEqual(bench.override_parameters(line, {"tsel": "1.0", "tcode": "11"}),
                         ".param qe=150000 tcode=11 tsel=1.0 xtsel=3 tau={2*tsel}")
        self.assertEqual(bench.override_parameters(line, {"tcode": "0", "tsel": "0"}),
                         ".param qe=150000 tcode=0 tsel=0 xtsel=3 tau={2*tsel}")


class Figures(unittest.TestCase):
    def test_known_answer(self):
        log = "Note: something\ntcode = 5\npeak_mv = 295.79\nno figure here = x y\n"
        self.assertEqual(bench.figures_of(log), [("tcode", 5.0), ("peak_mv", 295.79)])

    def test_garbled_number_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.figures_of("peak_mv = 2.9.5\n")

    def test_code(self):
        self.assertEqual(bench.code_of([("tau_us", 13.9), ("tcode", 5.0)]), 5)
        self.assertEqual(bench.code_of([("tcode", 15.0)]), 15)
        self.assertEqual(bench.code_of([("tcode", 0.0)]), 0)

    def test_bad_codes_fail(self):
        for figures in ([], [("tcode", 5.0), ("tcode", 6.0)], [("tcode", 5.5)], [("tcode", 16.0)],
                        [("tcode", -1.0)]):
            with self.assertRaises(bench.BenchError, msg=str(figures)):
                bench.code_of(figures)

    def test_problems(self):
        self.assertEqual(bench.problems_of("Warning: Dynamic gmin stepping failed\ntau_error_pct = 3.1\n"), [])
        self.assertEqual(len(bench.problems_of("Error: unknown subckt: xtau\n")), 1)
        self.assertEqual(len(bench.problems_of("Instance: alogic Message: d_cosim failed to load $ROOT/x.so\n")), 1)


class Compose(unittest.TestCase):
    def setUp(self):
        self.root = tempfile.mkdtemp()
        os.makedirs(os.path.join(self.root, "benches"))
        with open(os.path.join(self.root, "benches/outer.spice"), "w") as handle:
            handle.write("Vts tsel_source 0 {vdd*tsel}\n.include benches/inner.spice\n")
        with open(os.path.join(self.root, "benches/inner.spice"), "w") as handle:
            handle.write(".model logic d_cosim(simulation=\"$ROOT/build/x.so\")\n.param inner=1 tcode=6\n")

    def test_includes_and_parameters(self):
        deck = "a title\n.param qe=1 tcode=6 tsel=0\n.include benches/outer.spice\n.end\n"
        text = bench.compose(deck, "/h.spice", "/n.spice", {"tcode": "9", "tsel": "1.0"}, self.root)
        lines = text.splitlines()
        self.assertEqual(lines[:3], ["a title", ".include /h.spice", ".include /n.spice"])
        self.assertIn(".param qe=1 tcode=9 tsel=1.0", lines)
        self.assertIn(".param inner=1 tcode=9", lines)
        self.assertIn(f".model logic d_cosim(simulation=\"{self.root}/build/x.so\")", lines)
        self.assertNotIn(".include benches/outer.spice", lines)

    def test_missing_include_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.compose("t\n.include benches/none.spice\n", "/h", "/n", {}, self.root)

    def test_no_title_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.compose(".param a=1\n", "/h", "/n", {}, self.root)


if __name__ == "__main__":
    unittest.main()
