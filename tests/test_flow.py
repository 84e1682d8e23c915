"""Tests of the flow's report reading (flow/run.py) on reports with known answers (tests/cases/flow)."""
import importlib.util
import json
import os
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"

_spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


class SynthesisTest(unittest.TestCase):
    def test_kept_state_register_passes(self):
        flow.synthesis_fsm(case("synthesis_kept.log"))

    def test_recoded_state_register_fails(self):
        with self.assertRaises(flow.FlowError) as caught:
            flow.synthesis_fsm(case("synthesis_recoded.log"))
        self.assertIn("Found FSM state register", str(caught.exception))

    def test_each_recoding_line_fails_alone(self):
        kept = case("synthesis_kept.log")
        for line in ["Found FSM state register osavia_seq.state.",
                     "Extracting FSM `\\state' from module `\\osavia_seq'.",
                     "Recoding FSM `$fsm$\\state$1241' from module `\\osavia_seq' using `auto' encoding:",
                     "  mapping auto encoding to `one-hot` for this FSM.",
                     "Mapping FSM `$fsm$\\state$1241' from module `\\osavia_seq'."]:
            with self.subTest(line=line):
                self.assertRaises(flow.FlowError, flow.synthesis_fsm, kept + line + "\n")

    def test_log_without_the_fsm_pass_fails(self):
        self.assertRaises(flow.FlowError, flow.synthesis_fsm, "")
        garbled = case("synthesis_kept.log").replace("FSM_DETECT", "FSM_DETEC")
        self.assertRaises(flow.FlowError, flow.synthesis_fsm, garbled)

    def test_no_synthesis_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertRaises(flow.FlowError, flow.synthesis_logs, folder)
            Path(folder, "1_2_yosys.log").write_text("kept\n")
            self.assertEqual(flow.synthesis_logs(folder), "kept\n")


class ReportTest(unittest.TestCase):
    def test_known_figures(self):
        finish = case("6_finish.rpt")
        self.assertEqual(flow.finish_setup(finish), 45.54)
        report = flow.report_json(case("6_report.json"))
        self.assertEqual(report, {"hold_slack_ns": 0.0410423, "cells": 764, "sequential_cells": 111,
                                  "area_um2": 6651.38})
        self.assertEqual(flow.route_violations(case("5_2_route.log")), 0)
        self.assertEqual(flow.drc_count(case("6_drc_count.rpt")), 0)
        power = flow.corner_power(finish)
        self.assertAlmostEqual(power["power_slow_uw"], 132.0, places=6)
        self.assertAlmostEqual(power["leakage_slow_uw"], 4.45, places=6)
        self.assertAlmostEqual(power["power_fast_uw"], 186.0, places=6)
        self.assertAlmostEqual(power["leakage_fast_uw"], 0.203, places=6)
        slacks = flow.corner_slacks(case("corners.log"))
        self.assertAlmostEqual(slacks["setup_slack_slow_ns"], 45.5421940, places=6)
        self.assertAlmostEqual(slacks["setup_slack_fast_ns"], 48.5442158, places=6)
        self.assertAlmostEqual(slacks["hold_slack_slow_ns"], 0.1374960, places=6)
        self.assertAlmostEqual(slacks["hold_slack_fast_ns"], 0.0410423, places=6)

    def test_route_takes_the_last_count_and_sums(self):
        route = case("5_2_route.log")
        self.assertEqual(flow.route_violations(route + "[INFO DRT-0199]   Number of violations = 3.\n"), 3)
        reordered = route.replace("violations = 0.", "violations = 5.").replace("violations = 191.",
                                                                                 "violations = 0.")
        self.assertEqual(flow.route_violations(reordered), 5)
        antenna = route + "[INFO ANT-0002] Found 2 net violations.\n[INFO ANT-0001] Found 4 pin violations.\n"
        self.assertEqual(flow.route_violations(antenna), 6)

    def test_power_of_each_corner_in_either_order(self):
        finish = case("6_finish.rpt")
        head, power = finish.split("finish report_power")
        slow_at, fast_at = power.index("Corner: slow"), power.index("Corner: fast")
        swapped = head + "finish report_power" + power[:slow_at] + power[fast_at:] + power[slow_at:fast_at]
        self.assertEqual(flow.corner_power(swapped), flow.corner_power(finish))

    def test_worst_is_the_minimum_over_the_corners(self):
        for slow, fast in [(45.5, 48.5), (48.5, 45.5)]:
            out = {"setup_slack_slow_ns": slow, "setup_slack_fast_ns": fast,
                   "hold_slack_slow_ns": fast / 100, "hold_slack_fast_ns": slow / 100,
                   "setup_slack_ns": min(slow, fast), "hold_slack_ns": min(slow, fast) / 100}
            with self.subTest(slow=slow, fast=fast):
                flow.agree(out)
                self.assertRaises(flow.FlowError, flow.agree, dict(out, setup_slack_ns=max(slow, fast)))
                self.assertRaises(flow.FlowError, flow.agree, dict(out, hold_slack_ns=max(slow, fast) / 100))

    def test_missing_or_garbled_reports_fail(self):
        finish = case("6_finish.rpt")
        self.assertRaises(flow.FlowError, flow.finish_setup, finish.replace("worst slack max", "worst slack"))
        self.assertRaises(flow.FlowError, flow.finish_setup, finish.replace("max 45.54", "max n/a"))
        self.assertRaises(flow.FlowError, flow.corner_power, finish.replace("Corner: fast", "Corner: typ"))
        self.assertRaises(flow.FlowError, flow.corner_power, finish.replace("report_power", "report_pwr"))

        report = case("6_report.json")
        self.assertRaises(flow.FlowError, flow.report_json, report[:len(report) // 2])
        data = json.loads(report)
        del data["finish__timing__hold__ws"]
        self.assertRaises(flow.FlowError, flow.report_json, json.dumps(data))
        data = json.loads(report)
        data["finish__design__instance__count__stdcell"] = "764"
        self.assertRaises(flow.FlowError, flow.report_json, json.dumps(data))
        self.assertRaises(flow.FlowError, flow.report_json, "[]")

        route = case("5_2_route.log")
        self.assertRaises(flow.FlowError, flow.route_violations,
                          "\n".join(line for line in route.splitlines() if "ANT-0001" not in line))
        self.assertRaises(flow.FlowError, flow.route_violations, "")
        self.assertRaises(flow.FlowError, flow.drc_count, "")
        self.assertRaises(flow.FlowError, flow.drc_count, "3 violations")

        corners = case("corners.log")
        self.assertRaises(flow.FlowError, flow.corner_slacks,
                          "\n".join(line for line in corners.splitlines() if "hold fast" not in line))
        self.assertRaises(flow.FlowError, flow.corner_slacks, corners.replace("4.5542194015979476e-8", "INF?"))

        with tempfile.TemporaryDirectory() as folder:
            self.assertRaises(flow.FlowError, flow.read, os.path.join(folder, "6_finish.rpt"))


if __name__ == "__main__":
    unittest.main()
