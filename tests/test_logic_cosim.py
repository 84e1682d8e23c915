"""Tests of the logic bench's measurement (scripts/logic_cosim.py) on inputs with known answers."""
import struct
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import logic_cosim as bench  # noqa: E402


def raw_file(folder, times, volts, names=("time", "v(osc)")):
    header = (f"Title: test\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: {len(names)}\n"
              f"No. Points: {len(times)}\nVariables:\n"
              + "".join(f"\t{i}\t{n}\tvoltage\n" for i, n in enumerate(names)) + "Binary:\n")
    body = b"".join(struct.pack("<2d", t, v) for t, v in zip(times, volts))
    path = Path(folder) / "osc.raw"
    path.write_bytes(header.encode() + body)
    return path


def vcd_file(folder, signals):
    """signals: {name: [(time_s, value)]}"""
    ids = {name: chr(33 + i) for i, name in enumerate(signals)}
    lines = ["$timescale 1 ps $end"] + [f"$var wire 1 {ids[n]} {n} $end" for n in signals] + ["$enddefinitions $end"]
    events = sorted((round(t * 1e12), ids[n], v) for n, changes in signals.items() for t, v in changes)
    now = None
    for t, ident, v in events:
        if t != now:
            lines.append(f"#{t}")
            now = t
        lines.append(f"{v}{ident}")
    path = Path(folder) / "logic.vcd"
    path.write_text("\n".join(lines) + "\n")
    return path


def bits(prefix, changes):
    """Per-bit changes of a 20-bit bus from [(time, value)]."""
    out = {}
    for bit in range(20):
        out[f"{prefix}{bit}"] = [(t, str((value >> bit) & 1)) for t, value in changes]
    return out


CLK = bench.CLK
DELAY = bench.OUTPUT_DELAY


def reading(cnt_stem=6400, cnt_ref=12800, drop_edge=None, flags=None, late_stem=0):
    """A default-mode reading: stem OSC period 10 us, reference 20 us, so 6,400 and 12,800 counts.
    late_stem: the logic leaves the stem channel that many OSC periods late."""
    t_busy = 2.35e-6 + DELAY
    t_en = t_busy + 200 * CLK
    stem_edges = [t_en + 5e-6 + k * 10e-6 for k in range(67 + late_stem)]
    t_sel = stem_edges[-1] + 300e-9
    ref_edges = [t_sel + 7e-6 + k * 20e-6 for k in range(67)]
    t_end = ref_edges[-1] + 300e-9
    edges = stem_edges + ref_edges
    if drop_edge is not None:
        edges = edges[:drop_edge] + edges[drop_edge + 1:]
    edges = [e - bench.BRIDGE_DELAY for e in edges]
    flags = flags or {}
    signals = {
        "rst_n": [(0, "0"), (1e-6, "1")], "start": [(0, "0"), (2.0e-6, "1"), (2.3e-6, "0")],
        "osc_d": [(0, "1")],
        "en": [(0, "0"), (t_en, "1"), (t_end, "0")], "sel": [(0, "0"), (t_en, "1"), (t_sel, "0")],
        "busy": [(0, "0"), (t_busy, "1"), (t_end, "0")], "done": [(0, "0"), (t_end, flags.get("done", "1"))],
        "err_timeout": [(0, "0")], "err_range": [(0, "0"), (t_end, flags.get("err_range", "0"))],
        "err_chan": [(0, "0")],
    }
    signals.update(bits("cs", [(0, 0), (t_sel - 200e-9, cnt_stem)]))
    signals.update(bits("cr", [(0, 0), (t_end - 200e-9, cnt_ref)]))
    case = {"name": "known", "stop": t_end + 10e-6, "counts": ["stem", "ref"],
            "expect": {"done": 1, "busy": 0, "en": 0, "err_timeout": 0, "err_range": 0, "err_chan": 0}}
    return case, edges, signals


def shorted(short_after=5e-6, gap_clk=bench.STALL_TIMEOUT + 2.5, stalled_after=30):
    """A default-mode reading whose reference stalls after its edge stalled_after (STEM shorted
    short_after past that edge); the watchdog ends it gap_clk clock periods after the last edge."""
    case, edges, signals = reading()
    stem_edges, ref_edges = edges[:67], edges[67:67 + stalled_after]
    edges = stem_edges + ref_edges
    t_short = ref_edges[-1] + bench.BRIDGE_DELAY + short_after
    t_end = ref_edges[-1] + bench.BRIDGE_DELAY + gap_clk * CLK + DELAY
    t_sel = signals["sel"][2][0]
    for name in ("en", "busy"):
        signals[name] = signals[name][:2] + [(t_end, "0")]
    signals["done"] = [(0, "0"), (t_end, "1")]
    signals["err_timeout"] = [(0, "0"), (t_end, "1")]
    signals["err_range"] = [(0, "0")]
    signals.update(bits("cr", [(0, 0), (t_sel + 200e-6, 1000)]))
    case = dict(case, stop=t_end + 10e-6, counts=["stem"], short_at=t_short, short_in="ref",
                expect=dict(case["expect"], err_timeout=1))
    return case, edges, signals


def checked(case, edges, signals):
    with tempfile.TemporaryDirectory() as folder:
        trace = bench.Trace(bench.read_vcd(vcd_file(folder, signals)))
    return bench.check_case(case, edges, trace)


class RawTest(unittest.TestCase):
    def test_rising_crossings_interpolated(self):
        times = [0, 1e-6, 2e-6, 3e-6, 4e-6, 5e-6]
        volts = [0, 0.6, 1.8, 1.2, 0.0, 1.5]
        with tempfile.TemporaryDirectory() as folder:
            edges = bench.rising_edges(raw_file(folder, times, volts), 0.9)
        self.assertEqual(len(edges), 2)
        self.assertAlmostEqual(edges[0], 1.25e-6, delta=1e-12)
        self.assertAlmostEqual(edges[1], 4.6e-6, delta=1e-12)

    def test_garbled_raw_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = raw_file(folder, [0, 1e-6], [0, 1.8])
            path.write_bytes(path.read_bytes()[:-5])
            self.assertRaises(bench.RunError, bench.rising_edges, path, 0.9)
            other = raw_file(folder, [0, 1e-6], [0, 1.8], names=("time", "v(ct)"))
            self.assertRaises(bench.RunError, bench.rising_edges, other, 0.9)
            self.assertRaises(bench.RunError, bench.rising_edges, Path(folder) / "none.raw", 0.9)
            nan = raw_file(folder, [0, 1e-6], [0, float("nan")])
            self.assertRaises(bench.RunError, bench.rising_edges, nan, 0.9)


class VcdTest(unittest.TestCase):
    def test_times_and_buses(self):
        case, edges, signals = reading()
        with tempfile.TemporaryDirectory() as folder:
            trace = bench.Trace(bench.read_vcd(vcd_file(folder, signals)))
        self.assertEqual(trace.at("start", 2.1e-6), "1")
        self.assertEqual(trace.at("start", 1.9e-6), "0")
        self.assertEqual(trace.bus("cs", case["stop"]), 6400)
        self.assertEqual(trace.bus("cr", case["stop"]), 12800)

    def test_garbled_vcd_fails(self):
        case, edges, signals = reading()
        with tempfile.TemporaryDirectory() as folder:
            path = vcd_file(folder, signals)
            path.write_text(path.read_text() + "garbage\n")
            self.assertRaises(bench.RunError, bench.read_vcd, path)
            del signals["err_chan"]
            self.assertRaises(bench.RunError, bench.read_vcd, vcd_file(folder, signals))


class WindowTest(unittest.TestCase):
    def test_third_edge_opens(self):
        edges = [5e-6 + k * 10e-6 for k in range(20)]
        found, ambiguous = bench.window(edges, 12e-6, 1, 4)
        self.assertFalse(ambiguous)
        self.assertAlmostEqual(found[0], 35e-6 + bench.BRIDGE_DELAY, delta=1e-15)
        self.assertAlmostEqual(found[1], 75e-6 + bench.BRIDGE_DELAY, delta=1e-15)
        self.assertEqual(bench.window(edges, 12e-6, 60e-6, 4)[0], None)
        self.assertTrue(bench.window(edges, 15e-6 + 2e-9, 1, 4)[1])


class CheckTest(unittest.TestCase):
    def test_good_reading_passes(self):
        fails, summary = checked(*reading())
        self.assertEqual(fails, [])
        self.assertEqual(len(summary["windows"]["stem"]), 1)
        self.assertAlmostEqual(summary["windows"]["stem"][0][1], 6400, delta=1e-6)
        self.assertAlmostEqual(summary["windows"]["ref"][0][1], 12800, delta=1e-6)

    def test_count_tolerance(self):
        self.assertEqual(checked(*reading(cnt_stem=6402))[0], [])
        fails = checked(*reading(cnt_stem=6403))[0]
        self.assertEqual(len(fails), 1)
        self.assertIn("stem window 1", fails[0])
        self.assertEqual(len(checked(*reading(cnt_ref=6400))[0]), 1)
        self.assertEqual(len(checked(*reading(cnt_stem=12800, cnt_ref=6400))[0]), 2)

    def test_long_window_fails(self):
        fails = checked(*reading(late_stem=1, cnt_stem=6500))[0]
        self.assertEqual(len(fails), 1)
        self.assertIn("stem window 1: 6500 counts, OSC edges give 6400.0", fails[0])

    def test_window_that_never_closes_fails(self):
        fails = checked(*reading(drop_edge=30))[0]
        self.assertTrue(any("stem: 0 complete windows" in f for f in fails))

    def test_flags_and_unknowns_fail(self):
        fails = checked(*reading(flags={"err_range": "1"}))[0]
        self.assertEqual(len(fails), 1)
        self.assertIn("err_range", fails[0])
        case, edges, signals = reading()
        signals["cr5"] = signals["cr5"] + [(case["stop"] - 1e-6, "x")]
        fails = checked(case, edges, signals)[0]
        self.assertTrue(any("unknown" in f for f in fails))

    def test_short_ended_by_the_watchdog_passes(self):
        fails, summary = checked(*shorted())
        self.assertEqual(fails, [])
        self.assertAlmostEqual(summary["stall_clk"], bench.STALL_TIMEOUT + 2.5, delta=1e-6)
        self.assertAlmostEqual(summary["short_to_done_ms"], (bench.STALL_TIMEOUT + 2.5) * CLK * 1e3 + 0.15e-3
                               - 5e-3, delta=1e-9)

    def test_short_checks_fail(self):
        late = checked(*shorted(gap_clk=bench.STALL_TIMEOUT + 6))[0]
        self.assertTrue(any("after the last OSC edge" in f for f in late))
        long_after = checked(*shorted(short_after=-40e-6))[0]
        self.assertTrue(any("not within 3.3 ms" in f for f in long_after))
        early = checked(*shorted(stalled_after=2, short_after=-15e-6))[0]
        self.assertTrue(any("before the ref window opened" in f for f in early))
        case, edges, signals = shorted()
        self.assertTrue(any("not in the stem channel" in f for f in checked(dict(case, short_in="stem"), edges,
                                                                              signals)[0]))

    def test_start_not_taken(self):
        case, edges, signals = reading()
        signals["start"] = [(0, "0"), (2.0e-6, "1"), (2.1e-6, "0")]
        for name in bench.OUTPUTS:
            signals[name] = [(0, "0")]
        case = dict(case, start="one_cycle", expect=dict(case["expect"], done=0))
        self.assertEqual(checked(case, [], signals)[0], [])
        _, _, taken = reading()
        taken["start"] = signals["start"]
        fails = checked(case, edges, taken)[0]
        self.assertTrue(any("a reading started for a start high at 1 clock edge" in f for f in fails))

    def test_unrecognized_parameter_fails_a_run(self):
        self.assertEqual(bench.log_errors("unrecognized parameter (vt0) - ignored\nrun complete\n"),
                         ["unrecognized parameter (vt0) - ignored"])

    def test_stuck_sequencer_fails(self):
        case, edges, signals = reading()
        for name in bench.OUTPUTS:
            signals[name] = [(0, "0")]
        fails = checked(case, edges, signals)[0]
        self.assertTrue(any("never started" in f for f in fails))


if __name__ == "__main__":
    unittest.main()
