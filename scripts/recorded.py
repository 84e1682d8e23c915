#!/usr/bin/env python3
"""Osavia crossings and recorded review cases through signoff sim; table in build/recorded."""

import argparse
import csv
import glob
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model  # noqa: E402

CONFIG = "signoff/osavia.toml"
OUT = "build/recorded"
SCRATCH = f"{OUT}/crossings.toml"
WORKERS = 2

# signoff sim sets vdd, temp and deck parameters with --at, but not a corner's res and cap, so the
# passive crossings are two extra corners in a scratch configuration outside signoff/.
SCRATCH_TEXT = """\
# Written by scripts/recorded.py for `signoff sim` only: osavia.toml and two crossings of the
# passives against the transistors. Not a configuration of signoff/, so CI never runs it.
include = "signoff/osavia.toml"

[[corner]]
name = "ss_rc_low"
process = "ss"
vdd = 1.71
temp = -20
res = "low"
cap = "low"

[[corner]]
name = "ff_rc_high"
process = "ff"
vdd = 1.89
temp = 70
res = "high"
cap = "high"
"""

# corner name: (process, vdd, temp, res, cap), as the configurations define them
CORNERS = {
    "tt": ("tt", 1.8, 27, None, None),
    "ss_cold": ("ss", 1.71, -20, "high", "high"),
    "ff_hot": ("ff", 1.89, 70, "low", "low"),
    "ss_rc_low": ("ss", 1.71, -20, "low", "low"),
    "ff_rc_high": ("ff", 1.89, 70, "high", "high"),
}

BLOCK_FIGURES = {
    "trig": ["vsph_v", "vspl_v", "hyst_v", "vsph_frac", "delay_up_60mv_ns", "delay_dn_60mv_ns"],
    "trigloop": ["period_us", "duty_pct", "i_trig_ua"],
    "drv": ["rout_ohm", "delay_rise_ns", "delay_fall_ns"],
    "sw": ["ron_n_ohm", "ron_p_ohm", "leak_n_na", "leak_p_na"],
    "hdr": ["ron_ohm", "leak_na", "tau_dis_us", "wake_us"],
    "buf": ["osc_low_v", "osc_high_v", "osc_dis_v", "tpd_rise_ns", "tpd_fall_ns", "idd_dis_na"],
}

# crossing: (label, base corner, --at settings, configuration)
CROSSINGS = [
    ("ss 1.71 V 70 C", "ss_cold", [("temp", "70")], CONFIG),
    ("ff 1.71 V 70 C", "ff_hot", [("vdd", "1.71")], CONFIG),
    ("ss 1.89 V -20 C", "ss_cold", [("vdd", "1.89")], CONFIG),
    ("ff 1.89 V -20 C", "ff_hot", [("temp", "-20")], CONFIG),
    ("tt -20 C", "tt", [("temp", "-20")], CONFIG),
    ("tt 70 C", "tt", [("temp", "70")], CONFIG),
    ("ss, res and cap low", "ss_rc_low", [], SCRATCH),
    ("ff, res and cap high", "ff_rc_high", [], SCRATCH),
]
BASE_OF = {"ss_rc_low": "ss_cold", "ff_rc_high": "ff_hot"}


@dataclass
class Run:
    key: str
    part: str
    case: str
    bench: str
    corner: str
    at: list
    config: str = CONFIG
    figures: list = field(default_factory=list)
    # result
    rc: int = None
    cpu_s: float = 0.0
    wall_s: float = 0.0
    values: dict = field(default_factory=dict)
    rows: list = field(default_factory=list)
    errors: list = field(default_factory=list)

    def argv(self):
        cmd = ["signoff", "sim", self.config, self.bench, "--corner", self.corner, "--samples", "0",
               "-j", "1"]
        for name, value in self.at:
            cmd += ["--at", f"{name}={value}"]
        return cmd

    def command(self):
        return " ".join(self.argv())

    def where(self):
        return " ".join([self.corner] + [f"{n}={v}" for n, v in self.at])

    def folder(self):
        return f"{OUT}/runs/{self.key}"


def block_runs(benches):
    runs = []
    for bench in benches:
        for corner in ("tt", "ss_cold", "ff_hot"):
            runs.append(Run(f"x_{bench}_{corner}", "crossings", "corner", bench, corner, [],
                            figures=BLOCK_FIGURES[bench]))
        for label, corner, at, config in CROSSINGS:
            name = "_".join([corner] + [f"{n}{v}" for n, v in at])
            runs.append(Run(f"x_{bench}_{name}", "crossings", label, bench, corner, at, config,
                            figures=BLOCK_FIGURES[bench]))
    return runs


def recorded_runs():
    """Each case beside the same deck without its fault (the neutral value of its parameter);
    the longest (R5) first, so that two workers finish together."""
    runs = []

    def add(key, case, bench, corner, at, figures):
        runs.append(Run(key, "recorded", case, bench, corner, at, figures=figures))

    for rstem in ("10e3", "100e3"):
        for iseq in ("4e-3", "0"):
            add(f"r5_{rstem}_{iseq}", "R5", "rec_supply_clock", "tt",
                [("rstem", rstem), ("iseq", iseq)],
                ["err_pct", "ripple_vdd_mv", "ripple_vddi_mv", "ripple_vdd_ref_mv"])
    for corner in ("tt", "ss_cold", "ff_hot"):
        for rpad in ("150", "0"):
            add(f"r4_{corner}_{rpad}", "R4", "rec_pad", corner, [("rpad", rpad)], ["err_pct"])
    for corner in ("ss_cold", "ff_hot"):
        for tie in ("1", "2"):
            add(f"r7_{corner}_{tie}", "R7", "rec_short", corner, [("tie", tie)],
                ["osc_mhz", "idd_mean_ma", "idd_peak_ma"])
        add(f"r7_{corner}_0", "R7", "rec_short", corner,
            [("tie", "0"), ("tset", "30e-6"), ("twin", "120e-6")],
            ["osc_mhz", "idd_mean_ma", "idd_peak_ma"])
    for rstem in ("10e3", "200e3"):
        for dv in ("10e-3", "-10e-3", "0"):
            add(f"r9_{rstem}_{dv}", "R9", "rec_step", "tt", [("rstem", rstem), ("dvsup", dv)],
                ["err_pct", "step_mv"])
    for corner in ("tt", "ss_cold"):
        for rstem in ("10e3", "200e3"):
            for clead in ("30e-12", "0"):
                add(f"r10_{corner}_{rstem}_{clead}", "R10", "rec_lead", corner,
                    [("rstem", rstem), ("clead", clead)], ["err_pct"])
    for corner, values in (("tt", ("10e-12", "22e-12", "47e-12", "0")),
                           ("ss_cold", ("22e-12", "0")), ("ff_hot", ("22e-12", "0"))):
        for c_across in values:
            add(f"r25_{corner}_{c_across}", "R25", "rec_cx", corner, [("c_across", c_across)],
                ["err_pct"])
    return runs


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def parse_value(text):
    text = text.strip()
    m = re.fullmatch(rf"({NUMBER})\.\.({NUMBER})", text)
    if m:
        return (float(m.group(1)), float(m.group(2)))
    if re.fullmatch(NUMBER, text):
        return float(text)
    return None


def same_settings(text, at):
    """True if 'name=value ...' (signoff's own print) holds exactly the run's --at settings."""
    found = dict(item.split("=", 1) for item in text.split())
    if set(found) != {name for name, _ in at}:
        return False
    return all(float(found[name]) == float(value) for name, value in at)


def parse_output(run, text):
    head = re.compile(rf"^{re.escape(run.bench)} {re.escape(run.corner)}((?: \S+=\S+)*): (.*)$")
    lines = [m.group(2) for m in map(head.match, text.splitlines())
             if m and same_settings(m.group(1), run.at)]
    if len(lines) != 1:
        run.errors.append(f"{len(lines)} figure lines for {run.bench} at {run.where()}")
    for line in lines:
        for item in line.split(", "):
            name, _, value = item.partition("=")
            parsed = parse_value(value)
            if parsed is None:
                run.errors.append(f"{name}: {value.strip()}")
            else:
                run.values[name.strip()] = parsed
    for m in re.finditer(r"^row (\S+), ([^:]+): (.*)$", text, re.M):
        run.rows.append((m.group(1), m.group(2), m.group(3)))
    for name in run.figures:
        if name not in run.values:
            run.errors.append(f"figure {name} missing")
    for name, status, detail in run.rows:
        if not (status.startswith("met") or status.startswith("missed")):
            run.errors.append(f"row {name}: {status}: {detail}")
    if run.rc != 0 and not any(s.startswith("missed") for _, s, _ in run.rows):
        run.errors.append(f"signoff sim exited {run.rc}")


def deck_errors(run, text):
    errors = []
    process, vdd, temp, res, cap = CORNERS[run.corner]
    settings = dict(run.at)
    vdd = float(settings.get("vdd", vdd))
    temp = float(settings.get("temp", temp))
    first = text.splitlines()[0]
    if not first.startswith(f"* run at {process},"):
        errors.append(f"deck header '{first}' is not process {process}")
    if res and f"res {res}, cap {cap}" not in first:
        errors.append(f"deck header '{first}' lacks res {res}, cap {cap}")
    temps = re.findall(r"^\.temp\s+(\S+)", text, re.M)
    if not temps or float(temps[-1]) != temp:
        errors.append(f".temp {temps[-1:]} in the deck, asked {temp}")
    params = dict(re.findall(r"^\.param\s+(\w+)=(\S+)\s*$", text, re.M))
    if float(params.get("vdd", "nan")) != vdd:
        errors.append(f"vdd {params.get('vdd')} in the deck, asked {vdd}")
    for name, value in run.at:
        if name not in ("vdd", "temp") and (name not in params
                                            or float(params[name]) != float(value)):
            errors.append(f"{name} {params.get(name)} in the deck, asked {value}")
    return errors


def check_deck(run):
    """One run deck of the bench must carry the corner and every --at setting as asked."""
    decks = sorted(glob.glob(f"{run.folder()}/spec/{run.bench}/*/run.sp"))
    if not decks:
        run.errors.append(f"no run deck under {run.folder()}")
        return
    found = [deck_errors(run, open(deck).read()) for deck in decks]
    if all(found):
        run.errors.append("no run deck as asked: " + "; ".join(min(found, key=len)))


def ngspice_warnings(run):
    """A run's ngspice logs must hold no 'unrecognized parameter' line: each one is an error."""
    try:
        return model.unrecognized_in_runs(run.folder())
    except model.BenchError as error:
        return [str(error)]


def execute(run):
    os.makedirs(run.folder(), exist_ok=True)
    log = f"{run.folder()}.log"
    start = time.time()
    with open(log, "w") as handle:
        proc = subprocess.Popen(run.argv() + ["--out", run.folder()], stdout=handle,
                                stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(proc.pid, 0)
    proc.returncode = os.waitstatus_to_exitcode(status)
    run.rc = proc.returncode
    run.wall_s = time.time() - start
    run.cpu_s = usage.ru_utime + usage.ru_stime
    text = open(log).read()
    parse_output(run, text)
    run.errors += ngspice_warnings(run)
    if not any(e.startswith("0 figure lines") for e in run.errors):
        check_deck(run)
    state = "FAILED: " + "; ".join(run.errors) if run.errors else "ok"
    print(f"[{run.cpu_s:7.1f} s cpu] {run.command()}: {state}", flush=True)
    return run


def show(value):
    if value is None:
        return ""
    if isinstance(value, tuple):
        return f"{value[0]:.5g}..{value[1]:.5g}"
    return f"{value:.5g}"


def worst(value):
    return value[1] if isinstance(value, tuple) else value


def spec_rows():
    """Figure -> project row name, from the configuration."""
    with open(CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    return {row["figure"]: row["name"] for row in config.get("spec", [])}


def table(runs):
    done = {r.key: r for r in runs}
    rows_of = spec_rows()
    lines = []

    def add(case, run, figure, value, base, note=""):
        lines.append({"case": case, "command": run.command() if run else "", "corner":
                      run.where() if run else "", "figure": figure, "value": show(value),
                      "no_fault": show(base), "note": note})

    # crossings: each block figure against its process corner
    for run in runs:
        if run.part != "crossings" or run.case == "corner":
            continue
        base_corner = BASE_OF.get(run.corner, run.corner)
        base = done.get(f"x_{run.bench}_{base_corner}")
        verdicts = {name: f"{status}: {detail}" for name, status, detail in run.rows}
        for figure in run.figures:
            row = rows_of.get(f"{run.bench}.{figure}")
            note = f"{row} {verdicts[row]}" if row in verdicts else ""
            add(f"crossing {run.case}", run, f"{run.bench}.{figure}", run.values.get(figure),
                base.values.get(figure) if base else None, note)

    def paired(run, name, value, figure="err_pct"):
        """The same deck with the case's parameter at its neutral value, and its figure."""
        at = [(n, value if n == name else v) for n, v in run.at]
        twin = next((r for r in runs if r.bench == run.bench and r.corner == run.corner
                     and r.at == at), None)
        return twin, (twin.values.get(figure) if twin else None)

    def shift(value, base, per=None, unit=""):
        if None in (value, base):
            return ""
        text = f"shift {value - base:+.4g} points"
        if per:
            text += f", {(value - base) / per:+.4g} per {unit}"
        return text

    for run in runs:
        if run.part != "recorded":
            continue
        at = dict(run.at)
        stem = f"{float(at.get('rstem', 10e3)) / 1e3:g} kOhm"
        if run.case == "R4" and at["rpad"] != "0":
            twin, base = paired(run, "rpad", "0")
            err = run.values.get("err_pct")
            add("R4 150 Ohm pad path, 10 kOhm", run, "rec_pad.err_pct", err, base,
                shift(err, base) + (f"; no-fault run: {twin.command()}" if twin else ""))
        elif run.case == "R5" and at["iseq"] != "0":
            twin, _ = paired(run, "iseq", "0")
            ripple = run.values.get("ripple_vdd_mv")
            for figure in run.figures:
                value = run.values.get(figure)
                base = twin.values.get(figure) if twin else None
                note = ""
                if figure == "err_pct":
                    note = shift(value, base, ripple, "mV of VDD ripple (peak-to-peak)")
                    note += f"; no-fault run: {twin.command()}" if twin else ""
                add(f"R5 10 MHz load, {stem}", run, f"rec_supply_clock.{figure}", value, base, note)
        elif run.case == "R7" and at["tie"] != "0":
            normal = next((r for r in runs if r.key == f"r7_{run.corner}_0"), None)
            what = "STEM tied to CT" if at["tie"] == "1" else "STEM tied to VSS"
            for figure in run.figures:
                add(f"R7 {what}", run, f"rec_short.{figure}", run.values.get(figure),
                    normal.values.get(figure) if normal else None,
                    f"no-fault run: {normal.command()}" if normal and figure == "osc_mhz" else "")
        elif run.case == "R9" and at["dvsup"] != "0":
            twin, base = paired(run, "dvsup", "0")
            err = run.values.get("err_pct")
            step = run.values.get("step_mv")
            add(f"R9 VDD step, {stem}", run, "rec_step.step_mv", step,
                twin.values.get("step_mv") if twin else None)
            note = shift(err, base, step, "mV")
            note += f"; no-fault run: {twin.command()}" if twin else ""
            add(f"R9 VDD step, {stem}", run, "rec_step.err_pct", err, base, note)
        elif run.case == "R10" and at["clead"] != "0":
            twin, base = paired(run, "clead", "0")
            err = run.values.get("err_pct")
            add(f"R10 30 pF on STEM, {stem}", run, "rec_lead.err_pct", err, base,
                shift(err, base, 30, "pF") + (f"; no-fault run: {twin.command()}" if twin else ""))
        elif run.case == "R25" and at["c_across"] != "0":
            twin, base = paired(run, "c_across", "0")
            err = run.values.get("err_pct")
            pf = float(at["c_across"]) * 1e12
            add(f"R25 {pf:g} pF across the stem, 47 kOhm", run, "rec_cx.err_pct", err, base,
                shift(err, base, pf, "pF") + (f"; no-fault run: {twin.command()}" if twin else ""))
    return lines


def write(lines, runs, cpu_total, wall_total):
    os.makedirs(OUT, exist_ok=True)
    fields = ["case", "command", "corner", "figure", "value", "no_fault", "note"]
    with open(f"{OUT}/table.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        writer.writerows(lines)
    with open(f"{OUT}/table.md", "w") as handle:
        handle.write("| " + " | ".join(fields) + " |\n|" + "---|" * len(fields) + "\n")
        for line in lines:
            cells = [line[f].replace("|", "/") for f in fields]
            cells[1] = f"`{cells[1]}`" if cells[1] else ""
            handle.write("| " + " | ".join(cells) + " |\n")
        handle.write(f"\n{len(runs)} runs, {cpu_total / 60:.1f} CPU minutes, {wall_total / 60:.1f} "
                     f"minutes of wall time on {WORKERS} workers. Each run's own folder and log: "
                     f"{OUT}/runs/.\n")
        handle.write("\n| run | command | cpu_s |\n|---|---|---|\n")
        for run in runs:
            handle.write(f"| {run.key} | `{run.command()}` | {run.cpu_s:.1f} |\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("select", nargs="*",
                        help="crossings, recorded, a block bench (trig, trigloop, drv, sw, hdr, "
                             "buf) or a case (R4, R5, R7, R9, R10); all when none is named")
    args = parser.parse_args()
    select = set(args.select)
    known = {"crossings", "recorded", *BLOCK_FIGURES, "R4", "R5", "R7", "R9", "R10", "R25"}
    if select - known:
        parser.error(f"unknown: {', '.join(sorted(select - known))}")

    benches = [b for b in BLOCK_FIGURES if not select or "crossings" in select or b in select]
    cases = {"R4", "R5", "R7", "R9", "R10", "R25"}
    if select and "recorded" not in select:
        cases &= select
    crossings = block_runs(benches) if benches else []
    recorded = [r for r in recorded_runs() if r.case in cases]

    os.makedirs(OUT, exist_ok=True)
    with open(SCRATCH, "w") as handle:
        handle.write(SCRATCH_TEXT)

    runs = crossings + recorded
    if not runs:
        parser.error("nothing selected")
    start = time.time()
    for group in (crossings, recorded):
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            list(pool.map(execute, group))
    wall = time.time() - start
    cpu = sum(r.cpu_s for r in runs)

    lines = table(runs)
    write(lines, runs, cpu, wall)
    width = {f: max(len(f), *(len(line[f]) for line in lines)) for f in ("case", "corner", "figure",
                                                                           "value", "no_fault")}
    for line in lines:
        print("  ".join(line[f].ljust(width[f]) for f in width) + "  " + line["note"])
    missed = [(r, row) for r in runs for row in r.rows if row[1].startswith("missed")]
    for run, (name, status, detail) in missed:
        print(f"missed: {name} at {run.where()} ({run.bench}): {detail}")
    failed = [r for r in runs if r.errors]
    for run in failed:
        print(f"FAILED: {run.command()}: {'; '.join(run.errors)}", file=sys.stderr)
    print(f"{len(runs)} runs, {len(failed)} failed, {len(missed)} rows missed at crossings; "
          f"{cpu / 60:.1f} CPU minutes, {wall / 60:.1f} minutes wall; table in {OUT}/table.md")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
