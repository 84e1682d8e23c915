#!/usr/bin/env python3
"""osavia_seq through the stock OpenROAD flow on sky130hd at 10 MHz; prints its figures."""

import glob
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
DESIGN = "osavia_seq"
PLATFORM = "sky130hd"
VARIANT = "base"
CORNERS = ["slow", "fast"]
TARGETS = ["synth", "floorplan", "place", "cts", "route", "finish"]
NUM_CORES = 2
MAKE_TIMEOUT_S = 3600
TOOLS = ["make", "yosys", "openroad", "klayout"]

# Worst setup and hold slack of each corner on the routed design and its extraction
STA_TCL = """\
define_corners slow fast
read_liberty -corner slow {slow_lib}
read_liberty -corner fast {fast_lib}
read_db {results}/6_final.odb
read_sdc {results}/6_final.sdc
read_spef {results}/6_final.spef
foreach corner {{slow fast}} {{
  foreach {{kind delay}} {{setup max hold min}} {{
    set worst ""
    foreach path [find_timing_paths -scenes $corner -path_delay $delay -group_path_count 1] {{
      set slack [$path slack]
      if {{$worst eq "" || $slack < $worst}} {{ set worst $slack }}
    }}
    puts "corner_slack $kind $corner $worst"
  }}
}}
"""


class FlowError(Exception):
    pass


def work_dir():
    """The flow's WORK_HOME, emptied: a folder of its own in the run folder."""
    base = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow")
    path = os.path.abspath(os.path.join(base, "orfs"))
    if os.path.isdir(path):
        shutil.rmtree(path)
    os.makedirs(path)
    return path


def environment(work):
    for tool in TOOLS:
        if not shutil.which(tool):
            raise FlowError(f"missing tool: {tool}")
    env = dict(os.environ)
    for name in ["FLOW_HOME", "PDK_ROOT"]:
        if not env.get(name) or not os.path.isdir(env[name]):
            raise FlowError(f"{name} is not set to a folder")
    # yosys-abc hangs with a long TMPDIR where TERM is unset or dumb (as in CI): a short one of its own
    env["TMPDIR"] = tempfile.mkdtemp(prefix="osf", dir="/tmp")
    env["OSAVIA_ROOT"] = ROOT
    return env


def run(cmd, log, cwd, env, timeout=MAKE_TIMEOUT_S):
    with open(log, "a") as out:
        out.write(f"$ {' '.join(cmd)}\n")
        out.flush()
        try:
            proc = subprocess.run(cmd, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{cmd[0]} did not end within {timeout} s (see {log})")
    if proc.returncode != 0:
        with open(log) as f:
            tail = f.readlines()[-25:]
        sys.stderr.write("".join(tail))
        raise FlowError(f"{' '.join(cmd[:1] + cmd[-1:])} exited with {proc.returncode} (see {log})")


def make(work, env, targets):
    cmd = ["make", "-f", os.path.join(env["FLOW_HOME"], "Makefile"), f"DESIGN_CONFIG={CONFIG}",
           f"WORK_HOME={work}", f"FLOW_VARIANT={VARIANT}", f"NUM_CORES={NUM_CORES}"] + targets
    run(cmd, os.path.join(work, "flow.log"), work, env)


def read(path):
    if not os.path.isfile(path):
        raise FlowError(f"missing report {path}")
    with open(path) as f:
        return f.read()


def last_int(text, pattern, what):
    values = re.findall(pattern, text, re.M)
    if not values:
        raise FlowError(f"{what} not found")
    return int(values[-1])


# Each parser takes a report's text and returns its figures, or raises FlowError.

# yosys's FSM passes: a state register that it found, extracted, re-encoded or mapped
FSM_RECODED = re.compile(r"^(Found FSM state register|Extracting FSM|Recoding FSM|\s*mapping auto encoding|"
                         r"Mapping FSM)", re.M)


def synthesis_fsm(text):
    """Fails unless the synthesis log shows the FSM pass ran and found no state machine to re-encode."""
    if "Executing FSM_DETECT pass" not in text:
        raise FlowError("synthesis log: no FSM_DETECT pass")
    found = FSM_RECODED.findall(text)
    if found:
        line = next(l for l in text.splitlines() if FSM_RECODED.match(l))
        raise FlowError(f"synthesis log: a recoded state machine ({len(found)} lines, first: {line.strip()})")


def finish_setup(text):
    """Worst setup slack over both corners, from 6_finish.rpt."""
    match = re.search(r"^worst slack max (\S+)", text, re.M)
    if not match:
        raise FlowError("6_finish.rpt: no worst slack max")
    try:
        return float(match.group(1))
    except ValueError:
        raise FlowError(f"6_finish.rpt: worst slack max '{match.group(1)}' is no number")


REPORT_KEYS = [("finish__timing__hold__ws", "hold_slack_ns"),
               ("finish__design__instance__count__stdcell", "cells"),
               ("finish__design__instance__count__class:sequential_cell", "sequential_cells"),
               ("finish__design__instance__area__stdcell", "area_um2")]


def report_json(text):
    """Hold slack over both corners, cells and area, from 6_report.json."""
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"6_report.json: {error}")
    out = {}
    for key, name in REPORT_KEYS:
        value = report.get(key) if isinstance(report, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise FlowError(f"6_report.json: no number under {key}")
        out[name] = value
    return out


def route_violations(text):
    """Router DRC, antenna net and antenna pin violations of 5_2_route.log, the last of each, summed."""
    drc = last_int(text, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", "router DRC count")
    nets = last_int(text, r"\[INFO ANT-0002\] Found (\d+) net violations", "antenna net count")
    pins = last_int(text, r"\[INFO ANT-0001\] Found (\d+) pin violations", "antenna pin count")
    return drc + nets + pins


def drc_count(text):
    count = text.strip()
    if not count.isdigit():
        raise FlowError(f"6_drc_count.rpt: '{count}' is no count")
    return int(count)


def corner_power(text):
    """Total and leakage power of each corner (uW): the Total row of each "Corner:" block of 6_finish.rpt."""
    at = text.find("finish report_power")
    if at < 0:
        raise FlowError("6_finish.rpt: no report_power section")
    power = text[at:]
    out = {}
    for corner in CORNERS:
        match = re.search(rf"^Corner: {corner}\n(?:.*\n)*?Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)",
                          power, re.M)
        if not match:
            raise FlowError(f"6_finish.rpt: no power of corner {corner}")
        try:
            out[f"power_{corner}_uw"] = float(match.group(4)) * 1e6
            out[f"leakage_{corner}_uw"] = float(match.group(3)) * 1e6
        except ValueError:
            raise FlowError(f"6_finish.rpt: power of corner {corner} is no number")
    return out


def corner_slacks(text):
    """Setup and hold slack of each corner (ns) from the corner_slack lines of STA_TCL (seconds)."""
    out = {}
    for corner in CORNERS:
        for kind in ["setup", "hold"]:
            match = re.search(rf"^corner_slack {kind} {corner} (\S+)$", text, re.M)
            if not match:
                raise FlowError(f"corners.log: no {kind} slack at {corner}")
            try:
                out[f"{kind}_slack_{corner}_ns"] = float(match.group(1)) * 1e9
            except ValueError:
                raise FlowError(f"corners.log: {kind} slack at {corner} '{match.group(1)}' is no number")
    return out


def agree(out):
    """The flow's worst slack must be the minimum of the per-corner slacks."""
    for kind in ["setup", "hold"]:
        worst = min(out[f"{kind}_slack_{c}_ns"] for c in CORNERS)
        if abs(worst - out[f"{kind}_slack_ns"]) > 0.01:
            raise FlowError(f"{kind} slack: flow {out[f'{kind}_slack_ns']} ns, "
                            f"corners {worst:.4f} ns")


def synthesis_logs(logs):
    paths = sorted(glob.glob(os.path.join(logs, "1_*yosys*.log")))
    if not paths:
        raise FlowError(f"no synthesis log in {logs}")
    return "".join(read(path) for path in paths)


def figures(work, env):
    sub = os.path.join(PLATFORM, DESIGN, VARIANT)
    logs = os.path.join(work, "logs", sub)
    reports = os.path.join(work, "reports", sub)
    results = os.path.join(work, "results", sub)

    finish = read(os.path.join(reports, "6_finish.rpt"))
    out = {"setup_slack_ns": finish_setup(finish)}
    out.update(report_json(read(os.path.join(logs, "6_report.json"))))
    out["route_violations"] = route_violations(read(os.path.join(logs, "5_2_route.log")))
    out["klayout_drc_violations"] = drc_count(read(os.path.join(reports, "6_drc_count.rpt")))
    out.update(corner_power(finish))

    lib = os.path.join(env["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib")
    tcl = os.path.join(work, "corners.tcl")
    with open(tcl, "w") as f:
        f.write(STA_TCL.format(slow_lib=f"{lib}/sky130_fd_sc_hd__ss_100C_1v60.lib",
                               fast_lib=f"{lib}/sky130_fd_sc_hd__ff_n40C_1v95.lib",
                               results=results))
    sta_log = os.path.join(work, "corners.log")
    run(["openroad", "-no_init", "-threads", "1", "-exit", tcl], sta_log, work, env, 600)
    out.update(corner_slacks(read(sta_log)))
    agree(out)
    return out


def main():
    work = work_dir()
    began = time.monotonic()
    cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    env = None
    try:
        env = environment(work)
        make(work, env, TARGETS[:1])
        synthesis_fsm(synthesis_logs(os.path.join(work, "logs", PLATFORM, DESIGN, VARIANT)))
        make(work, env, TARGETS[1:])
        make(work, env, ["drc"])
        values = figures(work, env)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    finally:
        if env is not None:
            shutil.rmtree(env["TMPDIR"], ignore_errors=True)

    cpu1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (cpu1.ru_utime - cpu0.ru_utime) + (cpu1.ru_stime - cpu0.ru_stime)
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"# flow: wall {time.monotonic() - began:.0f} s, CPU {cpu:.0f} s, in {work}",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
