"""Osavia logic bench: osavia_seq in Icarus around the model of osavia_afe, case by case (tests/cases/logic.toml)."""
import bisect
import io
import math
import os
import re
import resource
import shutil
import struct
import subprocess
import sys
import time
import tomllib
import unittest
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/logic.toml"
DECK = ROOT / "benches/logic/seq_cosim.sp"
MODEL = ROOT / "model/osavia_afe.va"
RTL = ROOT / "rtl/osavia_seq.sv"

# a fixed pool, not the machine's core count: each run is one ngspice thread plus Icarus in turn
POOL = 2

# the clock of the deck: rising edges at 50 ns + k 100 ns
CLK_HZ = 10e6
CLK = 1 / CLK_HZ
CLK_FIRST_RISE = 50e-9

# osavia_seq as the bench reads it
SKIP = 2
WINDOW = {0: 64, 1: 8}
BLOCKS = {0: 1, 1: 8}
SKIP_TIMEOUT = 1 << 15
COUNT_TIMEOUT = 1 << 19
# the watchdog: done rises 2^15 + 2 to 2^15 + 3 clk after the last rising OSC edge that the logic takes
STALL_TIMEOUT = 1 << 15
STALL_AFTER_EDGE = (STALL_TIMEOUT + 2, STALL_TIMEOUT + 3)
# a short inside a window ends the reading within this time of the short
SHORT_LIMIT = 3.3e-3
OUTPUT_DELAY = 150e-9    # d_cosim's output delay in the deck, above the largest step
BRIDGE_DELAY = 1e-9      # the adc_bridge's rise delay, OSC into the logic

# A window holds floor(x) or ceil(x) clock edges for x clock periods between its OSC edges (1 count);
# the other count is margin for where the OSC edge is read (the bridge's 1 ns, the step's interpolation).
# d_cosim's messages of a cut step or time reversal mean that an input may have been lost or taken
# late, so any of them fails the run.
TOLERANCE = 2
# an OSC edge this close to arm's release may fall on either side of it
AMBIGUOUS = 5e-9

# the model's and the run's largest step, unless a case sets its own
TMAX = 100e-9

# stimulus
RESET_END = 1e-6
START_AT = 2e-6
# start high for this many rising clock edges; a start is taken when it is high at two edges in a row
START_CYCLES = {"normal": 3, "two_cycle": 2, "one_cycle": 1}
START_TAKEN = {"normal": True, "two_cycle": True, "one_cycle": False}
EDGE = 1e-9

OUTPUTS = (["en", "sel", "busy", "done"] + [f"cs{i}" for i in range(20)] + [f"cr{i}" for i in range(20)]
           + ["err_timeout", "err_range", "err_chan"])
FLAGS = ("done", "busy", "en", "err_timeout", "err_range", "err_chan")

_ERROR = re.compile(r"\berror\b|fatal|abort|cannot|can't|could not|unable to|not found|no such|unknown (model|device)|"
                    r"timestep too small|singular matrix|failed|in the past|queue overflow|time reversal|"
                    r"behind vtime|impossible delay|mismatched|unrecognized parameter", re.I)


class RunError(Exception):
    pass


# Build

def build(folder):
    """Compile the model and both RTL variants into folder; raise RunError on any failure."""
    steps = [
        ["openvaf", str(MODEL), "-o", str(folder / "osavia_afe.osdi")],
        ["iverilog", "-g2012", "-o", str(folder / "seq.vvp"), str(RTL)],
        ["iverilog", "-g2012", "-P", "osavia_seq.INTERLEAVE=1", "-o", str(folder / "seq_interleave.vvp"),
         str(RTL)],
    ]
    for command in steps:
        try:
            done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=300)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise RunError(f"build: {command[0]}: {error}")
        if done.returncode != 0:
            raise RunError(f"build: {' '.join(command)} exit {done.returncode}: {done.stderr.strip()[-400:]}")
    for name in ("osavia_afe.osdi", "seq.vvp", "seq_interleave.vvp"):
        if not (folder / name).is_file() or (folder / name).stat().st_size == 0:
            raise RunError(f"build: {name} missing")


# Deck

def pwl(points):
    return " ".join(f"{t:.12g} {v:.6g}" for t, v in points)


def pulse(vdd, t_on, t_off):
    return [(t_on, 0), (t_on + EDGE, vdd), (t_off, vdd), (t_off + EDGE, 0)]


def start_times(case):
    """Times at which start rises and falls: one start, or one after each reset pulse."""
    cycles = START_CYCLES[case.get("start", "normal")]
    starts = [START_AT]
    if "reset_at" in case:
        starts.append(case["reset_at"] + RESET_END + START_AT)
    return [(t, t + cycles * CLK) for t in starts]


def deck(case):
    vdd = case["vdd"]
    rst = [(0, 0), (RESET_END, 0), (RESET_END + EDGE, vdd)]
    if "reset_at" in case:
        t = case["reset_at"]
        rst += [(t, vdd), (t + EDGE, 0), (t + RESET_END, 0), (t + RESET_END + EDGE, vdd)]
    start = [(0, 0)]
    for t_on, t_off in start_times(case):
        start += pulse(vdd, t_on, t_off)
    short = [(0, 0), (1, 0)]
    if "short_at" in case:
        short = [(0, 0), (case["short_at"], 0), (case["short_at"] + EDGE, 1)]
    fields = {
        "VDD": f"{vdd:g}", "RSTEM": f"{case['rstem']:g}", "RREF": f"{case['rref']:g}", "C0": f"{case['c0']:g}",
        "VSPH": f"{case['vsph']:g}", "VSPL": f"{case['vspl']:g}",
        "MODEL": " ".join(f"{k}={v:g}" for k, v in case.get("model", {}).items()),
        "RST_PWL": pwl(rst), "START_PWL": pwl(start), "SHORT_PWL": pwl(short),
        "VVP": "seq_interleave.vvp" if case.get("interleave", 0) else "seq.vvp",
        "STOP": f"{case['stop']:g}", "TMAX": f"{case.get('tmax', TMAX):g}",
    }
    text = DECK.read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", value)
    unfilled = re.search(r"@[A-Z_]+@", text)
    if unfilled:
        raise RunError(f"deck: unfilled field {unfilled[0]}")
    return text


# Run

def run_case(case, build_folder, folder):
    """Run one case in folder; return (osc rising edges, vcd signals, log notes) or raise RunError."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name in ("osavia_afe.osdi", "seq.vvp", "seq_interleave.vvp"):
        shutil.copy(build_folder / name, folder / name)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "case.sp").write_text(deck(case))
    guard = 120 + 20 * case["stop"] * 1e3       # wall seconds: over ten times the usual 1 to 2 s a simulated ms
    log = folder / "run.log"
    start = time.monotonic()
    with open(log, "w") as out:
        try:
            done = subprocess.run(["ngspice", "-b", "case.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, timeout=guard)
        except subprocess.TimeoutExpired:
            raise RunError(f"no end within the wall-clock guard of {guard:.0f} s")
    wall = time.monotonic() - start
    text = log.read_text(errors="replace")
    bad = log_errors(text)
    if done.returncode != 0 or bad:
        raise RunError(f"ngspice exit {done.returncode}; {len(bad)} error lines: {'; '.join(bad[:3])} (see {log})")
    if "run complete" not in text:
        raise RunError(f"the control block did not finish (see {log})")
    notes = {"wall_s": wall}
    edges = rising_edges(folder / "osc.raw", case["vdd"] / 2)
    signals = read_vcd(folder / "logic.vcd")
    return edges, signals, notes


def log_errors(text):
    """The lines of a run's log that fail it: ngspice's and d_cosim's errors, and ignored parameters."""
    return [line.strip() for line in text.splitlines() if _ERROR.search(line)]


def rising_edges(path, threshold):
    """Rising crossings of threshold by the one vector of an ngspice binary raw file, interpolated."""
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RunError(f"{path.name}: {error}")
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RunError(f"{path.name}: no binary section")
    header = data[:marker].decode(errors="replace")
    try:
        variables = int(re.search(r"No\. Variables:\s*(\d+)", header)[1])
        points = int(re.search(r"No\. Points:\s*(\d+)", header)[1])
    except TypeError:
        raise RunError(f"{path.name}: unreadable header")
    if variables != 2 or "v(osc)" not in header.lower():
        raise RunError(f"{path.name}: expected time and v(osc), found {variables} variables")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) < points * 16 or points < 2:
        raise RunError(f"{path.name}: {len(body)} bytes for {points} points")
    values = struct.unpack(f"<{points * 2}d", body[:points * 16])
    times, volts = values[0::2], values[1::2]
    if any(math.isnan(v) for v in volts):
        raise RunError(f"{path.name}: not a number in v(osc)")
    edges = []
    for i in range(1, points):
        if volts[i - 1] < threshold <= volts[i]:
            t0, t1, v0, v1 = times[i - 1], times[i], volts[i - 1], volts[i]
            edges.append(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0))
    return edges


def read_vcd(path):
    """{signal: ([times], [values])} of a VCD file with one-bit signals; times in seconds."""
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise RunError(f"{path.name}: {error}")
    scale, names, now = None, {}, 0.0
    signals = {}
    body = False
    for line in lines:
        line = line.strip()
        if not line:
            continue
        if not body:
            if line.startswith("$timescale"):
                match = re.match(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)", line)
                if not match:
                    raise RunError(f"{path.name}: unreadable timescale {line}")
                scale = int(match[1]) * {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}[match[2]]
            elif line.startswith("$var"):
                parts = line.split()
                names[parts[3]] = parts[4]
                signals[parts[4]] = ([], [])
            elif line.startswith("$enddefinitions"):
                body = True
            continue
        if line.startswith("#"):
            now = int(line[1:]) * scale
        elif line[0] in "01xXzZ" and line[1:] in names:
            times, values = signals[names[line[1:]]]
            times.append(now)
            values.append(line[0].lower())
        elif line.startswith("$"):
            continue
        else:
            raise RunError(f"{path.name}: unreadable line {line[:40]}")
    if scale is None or not body:
        raise RunError(f"{path.name}: no header")
    missing = [name for name in ["rst_n", "start", "osc_d"] + OUTPUTS if name not in signals or not signals[name][0]]
    if missing:
        raise RunError(f"{path.name}: no value for {', '.join(missing[:4])}")
    return signals


# Checks

class Trace:
    """The digital signals of one run, read at any time."""

    def __init__(self, signals):
        self.signals = signals

    def at(self, name, t):
        times, values = self.signals[name]
        i = bisect.bisect_right(times, t) - 1
        return values[i] if i >= 0 else "x"

    def bus(self, prefix, t):
        value = 0
        for bit in range(19, -1, -1):
            v = self.at(f"{prefix}{bit}", t)
            if v not in "01":
                return None
            value = 2 * value + int(v)
        return value

    def changes(self, name, to=None):
        times, values = self.signals[name]
        out = []
        for i in range(1, len(times)):
            if values[i] != values[i - 1] and (to is None or values[i] == to):
                out.append(times[i])
        if to is not None and values[0] == to and times[0] > 0:
            out.insert(0, times[0])
        return out


def phases(trace, t_from, t_stop):
    """Channel phases of a reading after t_from: (channel, start, end), channel 'stem' or 'ref'."""
    times = sorted({t for name in ("en", "sel") for t in trace.changes(name) if t > t_from})
    out = []
    for i, t in enumerate(times):
        en, sel = trace.at("en", t), trace.at("sel", t)
        end = times[i + 1] if i + 1 < len(times) else t_stop
        if en == "1":
            out.append(("stem" if sel == "1" else "ref", t, end))
    return out


def edges_after(edges, t_arm, t_end):
    """Rising OSC edges as the logic takes them, after arm's release at t_arm and up to t_end, and
    whether one of them lies so close to the release that it may fall on either side."""
    seen = [e + BRIDGE_DELAY for e in edges]
    i = bisect.bisect_right(seen, t_arm)
    ambiguous = any(abs(e - t_arm) < AMBIGUOUS for e in seen[max(i - 1, 0):i + 1])
    return [e for e in seen[i:] if e <= t_end], ambiguous


def window(edges, t_arm, t_end, length):
    """(open, close) of the window that arm's release at t_arm starts, or None if it does not close
    by t_end, and the ambiguity of edges_after. The first rising OSC edge after the release sets
    armed, the third opens the window and the (3 + length)th closes it, as osavia_seq's period
    counter does."""
    after, ambiguous = edges_after(edges, t_arm, t_end)
    if len(after) < SKIP + length + 1:
        return None, ambiguous
    return (after[SKIP], after[SKIP + length]), ambiguous


def check_case(case, edges, trace):
    """Failed checks of one run (each a line naming the check) and a short summary."""
    fails = []
    name = case["name"]
    stop = case["stop"]
    mode = case.get("interleave", 0)
    length, blocks = WINDOW[mode], BLOCKS[mode]

    def fail(text):
        fails.append(f"{name}: {text}")

    # no output ever unknown
    for signal in OUTPUTS:
        bad = [t for t, v in zip(*trace.signals[signal]) if v not in "01"]
        if bad:
            fail(f"output {signal} unknown at {bad[0] * 1e6:.3f} us")

    # start pulse: exactly the intended number of rising clock edges while start is high
    kind = case.get("start", "normal")
    cycles = START_CYCLES[kind]
    rises, falls = trace.changes("start", "1"), trace.changes("start", "0")
    if rises and falls:
        first = math.ceil((rises[0] - CLK_FIRST_RISE) / CLK - 1e-6)
        last = math.floor((falls[0] - CLK_FIRST_RISE) / CLK - 1e-6)
        if last - first + 1 != cycles:
            fail(f"start was high for {last - first + 1} clock edges, not {cycles}")
    else:
        fail("no start pulse reached the logic")

    # a start that is not taken: no reading, and the outputs stay as reset left them
    busy_rise = trace.changes("busy", "1")
    if not START_TAKEN[kind]:
        if busy_rise or trace.changes("en", "1"):
            fail(f"a reading started for a start high at {cycles} clock edge(s)")
        for flag in FLAGS:
            got = trace.at(flag, stop)
            if got != str(case["expect"][flag]):
                fail(f"{flag} is {got} at the stop time, expected {case['expect'][flag]}")
        for prefix in ("cs", "cr"):
            if trace.bus(prefix, stop) != 0:
                fail(f"counter {prefix} is {trace.bus(prefix, stop)} with no reading")
        return fails, {"stem": trace.bus("cs", stop), "ref": trace.bus("cr", stop),
                       "windows": {"stem": [], "ref": []}, "ambiguous": 0}

    # the sequencer moved: a reading started for each start pulse
    expected_readings = len(start_times(case))
    if not busy_rise or not trace.changes("en", "1"):
        fail("the sequencer never started a reading (busy or en never rose)")
        return fails, {}
    if len(busy_rise) != expected_readings:
        fail(f"{len(busy_rise)} readings started for {expected_readings} start pulses")

    # reset in the middle of a count
    if "reset_at" in case:
        t_reset = next((t for t in trace.changes("rst_n", "0") if t > RESET_END + EDGE), None)
        if t_reset is None:
            fail("rst_n never fell in the reading")
        else:
            stem = [p for p in phases(trace, busy_rise[0], t_reset) if p[0] == "stem"]
            after = edges_after(edges, stem[0][1] - OUTPUT_DELAY + CLK, t_reset)[0] if stem else []
            if not SKIP + 1 <= len(after) < SKIP + length + 1:
                fail("the reset did not land inside the stem window of the first reading")
            probe = t_reset + OUTPUT_DELAY + CLK
            for signal in ("en", "busy", "done"):
                if trace.at(signal, probe) != "0":
                    fail(f"{signal} not low one clock period after rst_n fell")
            if trace.bus("cs", probe) != 0 or trace.bus("cr", probe) != 0:
                fail("counters not cleared one clock period after rst_n fell")

    # the last reading's windows against the OSC edges
    t_read = busy_rise[-1]
    readout = phases(trace, t_read, stop)
    summary = {"stem": [], "ref": [], "windows": {"stem": [], "ref": []}, "ambiguous": 0}
    if readout and (trace.bus("cs", readout[0][1] + CLK / 2) != 0 or trace.bus("cr", readout[0][1] + CLK / 2) != 0):
        fail("counters not cleared when EN rose")
    previous = {"stem": 0, "ref": 0}
    for channel, t_start, t_end in readout:
        prefix = "cs" if channel == "stem" else "cr"
        before, after = trace.bus(prefix, t_start + CLK / 2), trace.bus(prefix, t_end + CLK / 2)
        if before is None or after is None:
            fail(f"{channel} counter unknown")
            continue
        if before != previous[channel]:
            fail(f"{channel} counter moved outside its windows ({previous[channel]} to {before})")
        previous[channel] = after
        t_arm = t_start - OUTPUT_DELAY + CLK
        found, ambiguous = window(edges, t_arm, t_end, length)
        summary["ambiguous"] += ambiguous
        if found is None:
            continue
        t_open, t_close = found
        expected = (t_close - t_open) * CLK_HZ
        summary["windows"][channel].append((after - before, expected, length / (t_close - t_open)))
    for channel in ("stem", "ref"):
        final = trace.bus("cs" if channel == "stem" else "cr", stop)
        if final is not None and final != previous[channel]:
            fail(f"{channel} counter moved after its last window ({previous[channel]} to {final})")
        summary[channel] = final
    for channel in case["counts"]:
        windows = summary["windows"][channel]
        if len(windows) != blocks:
            fail(f"{channel}: {len(windows)} complete windows, expected {blocks}")
        for k, (count, expected, _) in enumerate(windows, 1):
            if abs(count - expected) > TOLERANCE:
                fail(f"{channel} window {k}: {count} counts, OSC edges give {expected:.1f} (tolerance {TOLERANCE})")

    # the flags at the stop time
    for flag in FLAGS:
        got = trace.at(flag, stop)
        if got != str(case["expect"][flag]):
            fail(f"{flag} is {got} at the stop time, expected {case['expect'][flag]}")

    # the state that timed out, from when the reading ended
    state = case.get("timeout_state")
    done_rise = [t for t in trace.changes("done", "1") if t > t_read]
    if state:
        channel, kind = state.split("_")
        entries = [p for p in readout if p[0] == channel]
        if not done_rise or not entries:
            fail(f"no end of the reading to place the {state} time-out")
        elif kind == "skip":
            due = entries[0][1] - OUTPUT_DELAY + SKIP_TIMEOUT * CLK
            if abs(done_rise[0] - OUTPUT_DELAY - due) > 2 * CLK:
                fail(f"the reading ended {(done_rise[0] - entries[0][1]) * 1e3:.4f} ms after the {channel} skip began, "
                     f"not at its {SKIP_TIMEOUT}-clock time-out")
        else:
            after = edges_after(edges, entries[-1][1] - OUTPUT_DELAY + CLK, stop)[0]
            due = after[SKIP] + COUNT_TIMEOUT * CLK if len(after) > SKIP else None
            if due is None or abs(done_rise[0] - due) > 4 * CLK:
                fail(f"the reading did not end at the {channel} window's {COUNT_TIMEOUT}-clock time-out")

    # a short inside a window: the short lands after that channel's window opened, the watchdog ends the
    # reading 2^15 clk after the last OSC edge, within SHORT_LIMIT of the short
    if "short_at" in case:
        t_short, channel = case["short_at"], case["short_in"]
        inside = [p for p in readout if p[1] <= t_short < p[2]]
        if not inside or inside[0][0] != channel:
            got = inside[0][0] if inside else "no channel"
            fail(f"the short at {t_short * 1e3:.3f} ms fell in {got}, not in the {channel} channel")
        else:
            after = edges_after(edges, inside[0][1] - OUTPUT_DELAY + CLK, inside[0][2])[0]
            if len(after) <= SKIP or after[SKIP] > t_short:
                fail(f"the short at {t_short * 1e3:.3f} ms came before the {channel} window opened")
        if not done_rise:
            fail("no end of the reading after the short")
        else:
            summary["short_to_done_ms"] = (done_rise[0] - t_short) * 1e3
            if not 0 < done_rise[0] - t_short <= SHORT_LIMIT:
                fail(f"the reading ended {summary['short_to_done_ms']:.4f} ms after the short, "
                     f"not within {SHORT_LIMIT * 1e3:g} ms")
            seen = [e + BRIDGE_DELAY for e in edges if e + BRIDGE_DELAY < done_rise[0] - OUTPUT_DELAY]
            if not seen:
                fail("no OSC edge before the end of the reading")
            else:
                gap = (done_rise[0] - OUTPUT_DELAY - seen[-1]) / CLK
                summary["stall_clk"] = gap
                low, high = STALL_AFTER_EDGE
                if not low - 1 <= gap <= high + 1:
                    fail(f"the reading ended {gap:.2f} clk after the last OSC edge, not at the watchdog's "
                         f"{low} to {high}")

    # the reference window landed where the case meant it to
    ref = summary["windows"]["ref"]
    if "ref_landing" in case:
        low, high = case["ref_landing"]
        if len(ref) != 1 or not low <= ref[0][1] <= high:
            got = f"{ref[0][1]:.1f}" if ref else "no window"
            fail(f"reference window landed at {got} counts from its OSC edges, outside {low}..{high}")
    if "ref_osc_mhz" in case:
        low, high = case["ref_osc_mhz"]
        if not ref or not all(low <= w[2] / 1e6 <= high for w in ref):
            got = f"{ref[0][2] / 1e6:.2f} MHz" if ref else "no window"
            fail(f"reference OSC at {got}, outside {low}..{high} MHz")
    return fails, summary


# Bench

def load_cases(path=CASES):
    try:
        cases = tomllib.loads(Path(path).read_text())["case"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise RunError(f"case table {path}: {error}")
    required = ("name", "vdd", "vsph", "vspl", "c0", "rstem", "rref", "stop", "counts", "expect")
    for case in cases:
        missing = [key for key in required if key not in case]
        if missing or set(case["expect"]) != set(FLAGS):
            raise RunError(f"case {case.get('name', '?')}: missing {missing or 'flags in expect'}")
        if case.get("start", "normal") not in START_CYCLES:
            raise RunError(f"case {case['name']}: no start kind {case['start']}")
        if ("short_at" in case) != (case.get("short_in") in ("stem", "ref")):
            raise RunError(f"case {case['name']}: short_at needs short_in stem or ref, and the reverse")
    return cases


def describe(case, summary, notes):
    parts = [f"case {case['name']}:"]
    for channel in ("stem", "ref"):
        windows = summary.get("windows", {}).get(channel, [])
        if windows:
            count = sum(w[0] for w in windows)
            expected = sum(w[1] for w in windows)
            parts.append(f"{channel} {count} counts, OSC edges {expected:.1f} over {len(windows)} window(s)"
                         f" ({windows[0][2] / 1e3:.3f} kHz),")
        else:
            parts.append(f"{channel} {summary.get(channel)} counts, no complete window,")
    if "short_to_done_ms" in summary:
        parts.append(f"done {summary['short_to_done_ms']:.4f} ms after the short,")
    if "stall_clk" in summary:
        parts.append(f"{summary['stall_clk']:.2f} clk after the last OSC edge,")
    parts.append(f"{notes.get('wall_s', 0):.0f} s wall")
    if summary.get("ambiguous"):
        parts.append(f", {summary['ambiguous']} OSC edge(s) within 5 ns of arm's release")
    return " ".join(parts)


def flags_line(case, trace):
    return "  flags at stop: " + ", ".join(f"{flag} {trace.at(flag, case['stop'])}" for flag in FLAGS)


def run_bench(folder, cases=None, pool=POOL, out=print):
    """Build, run and check every case in folder; returns (failures, runs that failed)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    cases = cases if cases is not None else load_cases()
    build(folder)

    def one(case):
        try:
            edges, signals, notes = run_case(case, folder, folder / "cases" / case["name"])
            trace = Trace(signals)
            fails, summary = check_case(case, edges, trace)
            return case, fails, [describe(case, summary, notes), flags_line(case, trace)], False
        except RunError as error:
            return case, [f"{case['name']}: run failed: {error}"], [f"case {case['name']}: run failed"], True

    order = sorted(cases, key=lambda c: -c["stop"])
    with ThreadPoolExecutor(max_workers=pool) as executor:
        results = {case["name"]: result for case, *result in executor.map(one, order)}
    failures, broken = 0, 0
    for case in cases:
        fails, lines, run_failed = results[case["name"]]
        for line in lines:
            out(line)
        for line in fails:
            out(f"FAIL {line}")
        failures += len(fails)
        broken += run_failed
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    simulated = sum(case["stop"] for case in cases) * 1e3
    out(f"logic bench: {len(cases)} runs, {simulated:.1f} ms simulated, {pool} at a time, "
        f"{time.monotonic() - started:.0f} s wall, {usage.ru_utime + usage.ru_stime:.0f} s CPU of its processes")
    return failures, broken


def self_test():
    """The measurement's own tests (tests/test_logic_cosim.py): known answers and garbled inputs."""
    sys.path.insert(0, str(ROOT / "tests"))
    suite = unittest.defaultTestLoader.loadTestsFromName("test_logic_cosim")
    report = io.StringIO()
    result = unittest.TextTestRunner(stream=report, verbosity=1).run(suite)
    if not result.wasSuccessful():
        raise RunError(f"the measurement's own tests failed:\n{report.getvalue()[-2000:]}")


def main(names=()):
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic")
    try:
        self_test()
        cases = load_cases()
        unknown = set(names) - {case["name"] for case in cases}
        if unknown:
            raise RunError(f"no case named {', '.join(sorted(unknown))}")
        failures, broken = run_bench(folder, [c for c in cases if not names or c["name"] in names])
    except RunError as error:
        print(f"logic: {error}", file=sys.stderr)
        print("failures = 1")
        return 1
    print(f"failures = {failures}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
