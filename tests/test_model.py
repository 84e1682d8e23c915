"""Tests of the model bench's measurement (scripts/model.py) on logs with known answers (tests/cases/model)."""
import math
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT / "scripts"))
import model  # noqa: E402


def case(name):
    return (CASES / name).read_text()


class LogTest(unittest.TestCase):
    def test_known_figures(self):
        values = model.checked_log(case("rc_step.log"), 0, "rc_step", "rc_step.log")
        self.assertAlmostEqual(values["t_half_us"], 0.6936531, places=7)
        self.assertAlmostEqual(values["t_half"], 6.936531e-07, places=13)
        self.assertEqual(values["tau_us"], 1.0)

    def test_last_value_of_a_name_wins(self):
        values = model.figures("period_us = 1.5\nperiod_us = 2.5\nx1.period_us = 3e-1\n")
        self.assertEqual(values["period_us"], 0.3)
        self.assertEqual(model.figures("a = 1\na = 2\n")["a"], 2.0)

    def test_unrecognized_parameter_fails(self):
        text = case("rc_step_misspelled.log")
        with self.assertRaises(model.BenchError) as caught:
            model.checked_log(text, 0, "rc_step_misspelled", "rc_step_misspelled.log")
        self.assertIn("unrecognized parameter (nn)", str(caught.exception))
        self.assertEqual(model.log_errors(case("rc_step.log")), [])

    def test_failed_run_fails(self):
        self.assertRaises(model.BenchError, model.checked_log, case("rc_step.log"), 1, "rc_step", "x")
        for line in ["Error: no such vector t_half", "simulation(s) aborted", "Error on line 3 :",
                     "doAnalyses: TRAN:  Timestep too small; time = 1e-9"]:
            with self.subTest(line=line):
                self.assertRaises(model.BenchError, model.checked_log, case("rc_step.log") + line + "\n", 0,
                                  "rc_step", "x")

    def test_missing_or_garbled_figure_fails(self):
        values = model.figures("t_half_us = abc\nperiod_us = nan\n")
        self.assertRaises(model.BenchError, model.need, values, "t_half_us", "test")
        self.assertRaises(model.BenchError, model.need, {"period_us": math.nan}, "period_us", "test")
        self.assertRaises(model.BenchError, model.need, {}, "period_us", "test")
        self.assertEqual(model.need({"period_us": 2.0}, "period_us", "test"), 2.0)

    def test_ngspice_run_of_the_known_decks(self):
        if not shutil.which("ngspice"):
            self.fail("missing tool: ngspice")
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, ".spiceinit").write_text("set num_threads=1\n")
            values = model.ngspice(case("rc_step.sp"), "rc_step", folder)
            self.assertAlmostEqual(values["t_half_us"], 0.6936531, places=5)
            self.assertRaises(model.BenchError, model.ngspice, case("rc_step_misspelled.sp"), "misspelled", folder)


class WorstTest(unittest.TestCase):
    def test_signed_worst_in_every_order(self):
        for errors, worst in [([0.5, -2.0, 1.0], -2.0), ([1.0, 0.5, -2.0], -2.0), ([-2.0, 1.0, 0.5], -2.0),
                              ([-0.5, 2.0, -1.0], 2.0), ([-1.0, -0.5, 2.0], 2.0), ([2.0, -1.0, -0.5], 2.0)]:
            with self.subTest(errors=errors):
                self.assertEqual(model.signed_worst(errors), worst)
        self.assertRaises(model.BenchError, model.signed_worst, [])

    def test_period_errors_known_answer(self):
        periods = {10e3: (10.0, 10.1), 100e3: (100.0, 99.5), 200e3: (200.0, 197.0)}
        lines, worst = model.period_errors(periods)
        self.assertAlmostEqual(worst, -1.5, places=9)
        self.assertIn("period_err_10k_pct = 1", lines)
        self.assertIn("period_err_100k_pct = -0.5", lines)
        self.assertIn("period_err_200k_pct = -1.5", lines)
        self.assertIn("period_model_100k_us = 99.5", lines)
        reverse = {10e3: (10.0, 9.9), 100e3: (100.0, 100.5), 200e3: (200.0, 203.0)}
        self.assertAlmostEqual(model.period_errors(reverse)[1], 1.5, places=9)

    def test_bad_period_fails(self):
        self.assertRaises(model.BenchError, model.period_errors, {10e3: (0.0, 10.0)})
        self.assertRaises(model.BenchError, model.period_errors, {10e3: (10.0, math.nan)})
        self.assertRaises(model.BenchError, model.period_errors, {})


if __name__ == "__main__":
    unittest.main()
