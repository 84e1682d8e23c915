#!/usr/bin/env python3
"""Osavia logic bench: the sequencer's reset test and digital readings in Icarus, and its self-checking
bench around the model in ngspice through d_cosim."""

import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = ["rtl/osavia_seq.sv"]
RUN_TIMEOUT_S = 900
WORKERS = 2


class BenchError(Exception):
    pass


def work_dir():
    path = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    os.makedirs(path, exist_ok=True)
    return os.path.abspath(path)


def need(tool):
    path = shutil.which(tool)
    if not path:
        raise BenchError(f"missing tool: {tool}")
    return path


def run(cmd, log, cwd, timeout=RUN_TIMEOUT_S):
    with open(log, "w") as out:
        try:
            proc = subprocess.run(cmd, cwd=cwd, stdout=out, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{os.path.basename(log)}: no end within {timeout} s")
    if proc.returncode != 0:
        raise BenchError(f"{' '.join(cmd[:2])} exited with {proc.returncode} (see {log})")


def figure(log, name):
    """Last 'name = integer' line of a log; a missing one is an error."""
    with open(log) as f:
        values = re.findall(rf"^{re.escape(name)} = (-?\d+)\s*$", f.read(), re.M)
    if not values:
        raise BenchError(f"{name} missing from {log}")
    return int(values[-1])


def icarus(work, name, top, sources, params=None):
    """Compile with iverilog into the work folder; returns the .vvp path."""
    vvp = os.path.join(work, f"{name}.vvp")
    cmd = [need("iverilog"), "-g2012", "-Wall", "-I", os.path.join(ROOT, "benches", "logic"), "-s", top, "-o", vvp]
    for key, value in (params or {}).items():
        cmd.append(f"-P{top}.{key}={value}")
    cmd += [os.path.join(ROOT, s) for s in sources]
    run(cmd, os.path.join(work, f"{name}.compile.log"), work)
    return vvp


def simulate(work, name, vvp):
    log = os.path.join(work, f"{name}.log")
    run([need("vvp"), "-n", vvp], log, work)
    return log


# Cases: each returns its figures, and raises BenchError when it cannot produce them.

def reset_case(work):
    vvp = icarus(work, "reset", "reset_tb", RTL + ["benches/logic/reset_tb.sv"])
    log = simulate(work, "reset", vvp)
    return {"reset_unknowns": figure(log, "reset_unknowns")}


def digital_case(work):
    def mode(interleave):
        name = f"digital_interleave{interleave}"
        vvp = icarus(work, name, "seq_tb", RTL + ["benches/logic/seq_tb.sv"],
                     {"INTERLEAVE": interleave})
        log = simulate(work, name, vvp)
        with open(log) as f:
            if "checks run:" not in f.read():
                raise BenchError(f"{log}: the bench stopped before its last check")
        return figure(log, "digital_failures")

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        failures = list(pool.map(mode, [0, 1]))
    return {"digital_failures": sum(failures)}


def cosim_case(work):
    """The self-checking bench around the model: ngspice with the Verilog-A osavia_afe and this RTL
    through d_cosim, case by case (scripts/logic_cosim.py, tests/cases/logic.toml)."""
    import logic_cosim

    try:
        logic_cosim.self_test()
        failures, broken = logic_cosim.run_bench(os.path.join(work, "cosim"),
                                                 out=lambda line: print(line, flush=True))
    except logic_cosim.RunError as error:
        raise BenchError(str(error))
    if broken:
        raise BenchError(f"{broken} mixed-signal runs failed")
    return {"failures": failures}


CASES = {
    "reset": reset_case,
    "digital": digital_case,
    "cosim": cosim_case,
}


def main(argv):
    names = argv or list(CASES)
    unknown = [n for n in names if n not in CASES]
    if unknown:
        print(f"logic: unknown case {', '.join(unknown)}; cases: {', '.join(CASES)}",
              file=sys.stderr)
        return 2

    work = work_dir()
    failed = False
    for name in names:
        began = time.monotonic()
        try:
            figures = CASES[name](work)
        except BenchError as error:
            print(f"logic: case {name} failed: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"# case {name}: {time.monotonic() - began:.1f} s", file=sys.stderr)
        for key, value in figures.items():
            print(f"{key} = {value}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
