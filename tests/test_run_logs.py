"""Each script that reads an ngspice log fails on ngspice's 'unrecognized parameter' warning
(tests/cases/model holds a log with one and a clean one)."""
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_plots  # noqa: E402
import logic_cosim  # noqa: E402
import model  # noqa: E402
import model_records  # noqa: E402
import recorded  # noqa: E402

CLEAN = (CASES / "rc_step.log").read_text()
MISSPELLED = (CASES / "rc_step_misspelled.log").read_text()


def signoff_run(folder, log_text, bench="ratio", corner="tt"):
    """A folder as `signoff sim --out folder` leaves it: spec/BENCH/CORNER/run.log."""
    run = Path(folder) / "spec" / bench / corner
    run.mkdir(parents=True)
    (run / "run.log").write_text(log_text)
    return Path(folder)


class RunFolderTest(unittest.TestCase):
    def test_model_helper(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(model.unrecognized_in_runs(signoff_run(Path(folder) / "a", CLEAN)), [])
            bad = model.unrecognized_in_runs(signoff_run(Path(folder) / "b", MISSPELLED))
            self.assertEqual(len(bad), 1)
            self.assertIn("unrecognized parameter (nn)", bad[0])
            self.assertRaises(model.BenchError, model.unrecognized_in_runs, Path(folder) / "none")

    def test_logic_cosim(self):
        self.assertEqual(logic_cosim.log_errors(CLEAN), [])
        self.assertEqual(logic_cosim.log_errors(MISSPELLED), ["unrecognized parameter (nn) - ignored"])

    def test_recorded(self):
        saved = recorded.OUT
        try:
            with tempfile.TemporaryDirectory() as folder:
                recorded.OUT = folder
                run = recorded.Run("clean", "part", "case", "ratio", "tt", [])
                signoff_run(run.folder(), CLEAN)
                self.assertEqual(recorded.ngspice_warnings(run), [])
                run = recorded.Run("misspelled", "part", "case", "ratio", "tt", [])
                signoff_run(run.folder(), MISSPELLED)
                self.assertEqual(len(recorded.ngspice_warnings(run)), 1)
                run = recorded.Run("nothing", "part", "case", "ratio", "tt", [])
                self.assertEqual(len(recorded.ngspice_warnings(run)), 1)
        finally:
            recorded.OUT = saved

    def test_model_records(self):
        def fake_signoff(log_text):
            def run(cmd, cwd, stdout, stderr):
                out = Path(cmd[cmd.index("--out") + 1])
                signoff_run(out, log_text, bench=cmd[3], corner=cmd[5])
                stdout.write("power tt: supply_uw=12.5\n")
                return subprocess.CompletedProcess(cmd, 0)
            return run

        saved = model_records.subprocess.run
        try:
            with tempfile.TemporaryDirectory() as folder:
                model_records.subprocess.run = fake_signoff(CLEAN)
                text = model_records.signoff_sim("power", "tt", Path(folder) / "clean")
                self.assertIn("supply_uw=12.5", text)
                model_records.subprocess.run = fake_signoff(MISSPELLED)
                self.assertRaises(model.BenchError, model_records.signoff_sim, "power", "tt",
                                  Path(folder) / "misspelled")
        finally:
            model_records.subprocess.run = saved

    def test_datasheet_plots(self):
        with tempfile.TemporaryDirectory() as folder:
            clean = Path(folder) / "power_10e3"
            signoff_run(clean, CLEAN, bench="power")
            Path(f"{clean}.log").write_text("power tt rstem=10e3: supply_uw=12.5, other=1\n")
            self.assertEqual(datasheet_plots.figure_in_log(f"{clean}.log", "supply_uw"), 12.5)
            bad = Path(folder) / "power_20e3"
            signoff_run(bad, MISSPELLED, bench="power")
            Path(f"{bad}.log").write_text("power tt rstem=20e3: supply_uw=8.5\n")
            self.assertRaises(SystemExit, datasheet_plots.figure_in_log, f"{bad}.log", "supply_uw")
            alone = Path(folder) / "power_30e3.log"
            alone.write_text("power tt rstem=30e3: supply_uw=6.5\n")
            self.assertRaises(SystemExit, datasheet_plots.figure_in_log, str(alone), "supply_uw")


if __name__ == "__main__":
    unittest.main()
