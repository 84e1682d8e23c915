"""Osavia long records on the Verilog-A model (make model-records; doc/model.md), tables in build/model_records/."""
import concurrent.futures
import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model  # noqa: E402

ROOT = model.ROOT
OUT = ROOT / "build" / "model_records"
CORNERS = ("tt", "ss_cold", "ff_hot")
STEMS = (5e3, 10e3, 15e3, 22e3, 33e3, 47e3, 68e3, 100e3, 200e3, 330e3, 470e3, 1e6)
POINTS = (10e3, 200e3)
JOBS = 2
NMEAS = 4
DV_STEP = 0.010
DV_SENS = 0.010
DVSPH = 0.001
LEADS = (10e-12, 30e-12)
POWER_CONTROL = """let p_vdd = v(vdda)*i(vimeas)
meas tran p_avg avg p_vdd from=$&t_a to=$&t_b
let supply_uw = p_avg*1e6
print supply_uw"""


def signoff_sim(bench, corner, out, at=()):
    cmd = ["signoff", "sim", "signoff/osavia.toml", bench, "--corner", corner, "--samples", "0", "-j", "1",
           "--out", str(out), *[f"--at={a}" for a in at]]
    log = Path(f"{out}.log")
    with open(log, "w") as f:
        done = subprocess.run(cmd, cwd=ROOT, stdout=f, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise model.BenchError(f"{' '.join(cmd)} exited with {done.returncode} (see {log})")
    bad = model.unrecognized_in_runs(out)
    if bad:
        raise model.BenchError(f"{' '.join(cmd)}: {'; '.join(bad[:3])}")
    return log.read_text()


class Corner:
    """The corner's signoff folder (header, netlist, .spiceinit), its fit and compiled model."""

    def __init__(self, name):
        self.name = name
        self.sim = OUT / f"signoff_{name}"
        self.folder = OUT / name
        self.folder.mkdir(parents=True, exist_ok=True)
        run = self.sim / "spec" / "model" / name
        self.header, self.netlist = run / "header.spice", run / "cells.spice"
        self.bench = model.figures((run / "command.log").read_text())
        model.need(self.bench, "period_err_pct", f"model bench at {name}")
        self.vdd = float(re.search(r"(?m)^\.param vdd=(\S+)", self.header.read_text())[1])
        self.osdi = model.compile_model(self.folder)
        self.params, _ = model.fit(self.folder, str(self.header), str(self.netlist), self.vdd)

    def run(self, name, rstem, channel="stem", params=None, extra="", pre="", control=""):
        deck = model.loop_deck(str(self.header), str(self.netlist), rstem, self.vdd, params or self.params,
                               self.osdi.name, nmeas=NMEAS, channel=channel, extra=extra, pre=pre, control=control)
        return model.ngspice(deck, name, self.folder)


def tag(r):
    return f"{r / 1e3:g}k"


def ratio_err(ts, tr, rstem):
    return 100 * ((ts / tr) / (rstem / model.RREF) - 1)


def records(c, pool):
    """Submit every run of one corner; returns {key: future of its figures}."""
    jobs = {}

    def submit(key, *args, **kw):
        jobs[key] = pool.submit(c.run, f"{key[0]}_{'_'.join(map(str, key[1:]))}", *args, **kw)

    vsup_up = f"alter @vsup[dc] = {c.vdd + DV_SENS:.6g}"
    vsup_dn = f"alter @vsup[dc] = {c.vdd - DV_SENS:.6g}"
    vstep = f"alter @vsup[dc] = {c.vdd + DV_STEP:.6g}"
    for r in STEMS:
        submit(("stem", tag(r)), r, control=POWER_CONTROL)
        submit(("ref", tag(r)), r, channel="ref")
    moved = dict(c.params, vsph=c.params["vsph"] + DVSPH)
    for r in POINTS:
        submit(("vsph1mv", tag(r)), r, params=moved)
        submit(("vddup", tag(r)), r, pre=vsup_up)
        submit(("vdddn", tag(r)), r, pre=vsup_dn)
        submit(("stemstep", tag(r)), r, pre=vstep)
        submit(("refstep", tag(r)), r, channel="ref", pre=vstep)
        for lead in LEADS:
            extra = f"Clead stem 0 {lead:g}\n"
            submit(("stemlead", tag(r), f"{lead * 1e12:g}p"), r, extra=extra)
            submit(("reflead", tag(r), f"{lead * 1e12:g}p"), r, channel="ref", extra=extra)
    return jobs


def write_csv(name, header, rows):
    with open(OUT / name, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(header)
        for row in rows:
            w.writerow([f"{x:.7g}" if isinstance(x, float) else x for x in row])


def cell(x):
    if isinstance(x, float):
        return "" if math.isnan(x) else f"{x:.5g}"
    return str(x)


def table(title, header, rows):
    """A markdown table; stems (in Ohm, second column) are shown in kOhm."""
    out = [f"### {title}", "", "| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for row in rows:
        shown = [row[0], f"{row[1] / 1e3:g}", *row[2:]] if len(row) > 1 and header[1].startswith("stem") else row
        out.append("| " + " | ".join(map(cell, shown)) + " |")
    return "\n".join(out) + "\n"


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    try:
        # the model bench at each corner (two at a time): fit, agreement, and the corner's files
        with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
            sims = {name: pool.submit(signoff_sim, "model", name, OUT / f"signoff_{name}") for name in CORNERS}
            power_tt = {r: pool.submit(signoff_sim, "power", "tt", OUT / f"power_tt_{tag(r)}", [f"rstem={r:g}"])
                        for r in POINTS}
            for f in [*sims.values(), *power_tt.values()]:
                f.result()
        # ngspice's start-up file as signoff writes it (one thread, the kit's compatibility mode)
        os.environ["SPICE_USERINIT_DIR"] = str(OUT / f"signoff_{CORNERS[0]}" / "spice")
        corners = {name: Corner(name) for name in CORNERS}
        with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
            jobs = {name: records(c, pool) for name, c in corners.items()}
            got = {name: {key: f.result() for key, f in j.items()} for name, j in jobs.items()}
    except model.BenchError as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1

    def per(name, key):
        return model.need(got[name][key], "period_us", f"{name} {key}")

    md = ["# Osavia model records", "",
          "Every figure below is from the Verilog-A model (model/osavia_afe.va) fitted at its corner by",
          "scripts/model.py's fit(), in the board fixture, unless a column says transistors. Made by",
          "`make model-records` (scripts/model_records.py); tables also in build/model_records/*.csv.", ""]

    rows, fit_rows = [], []
    for name, c in corners.items():
        p = c.params
        fit_rows.append([name, *[v for v in model.printable(p).values()],
                         c.bench["period_err_10k_pct"], c.bench["period_err_100k_pct"], c.bench["period_err_200k_pct"]])
        for r in STEMS:
            ts, tr = per(name, ("stem", tag(r))), per(name, ("ref", tag(r)))
            rows.append([name, r, ts, tr, ratio_err(ts, tr, r)])
    fit_head = ["corner", *model.printable(corners["tt"].params).keys(),
                "bench err 10k %", "bench err 100k %", "bench err 200k %"]
    write_csv("fit.csv", fit_head, fit_rows)
    md.append(table("Fitted parameters, and the model bench's period errors against the extracted macro", fit_head, fit_rows))
    write_csv("ratio_vs_stem.csv", ["corner", "rstem_ohm", "t_stem_us", "t_ref_us", "ratio_err_pct"], rows)
    md.append(table("(a) Ratio error against Rref = 100 kOhm (model)",
                    ["corner", "stem (kOhm)", "T stem (us)", "T ref (us)", "ratio error (%)"], rows))

    rows = []
    for name, c in corners.items():
        p = c.params
        for r in POINTS:
            t0 = per(name, ("stem", tag(r)))
            t1 = per(name, ("vsph1mv", tag(r)))
            measured = (t1 - t0) * 1e-6 / (r * model.C0 * DVSPH)
            expected = 1 / (c.vdd - p["vsph"]) + 1 / p["vsph"]
            up, dn = per(name, ("vddup", tag(r))), per(name, ("vdddn", tag(r)))
            per_mv = (up - dn) / (2 * DV_SENS * 1e3) / t0 * 100
            rows.append([name, r, t0, t1 - t0, measured, expected, measured / expected, per_mv])
    write_csv("supply.csv", ["corner", "rstem_ohm", "t_us", "dt_vsph_1mv_us", "dt_per_v_rc0", "expected_per_v_rc0",
                             "measured_over_expected", "dt_per_mv_vdd_pct"], rows)
    md.append(table("(b) Supply sensitivity (model): VSPH + 1 mV, and VDD +-10 mV",
                    ["corner", "stem (kOhm)", "T (us)", "dT, VSPH +1 mV (us)", "dT/dVSPH (R C0 per V)",
                     "1/(VDD-VSPH) + 1/VSPH (per V)", "measured/expected", "dT/dVDD (% per mV)"], rows))

    rows = []
    for name in corners:
        for r in POINTS:
            ts, tr = per(name, ("stem", tag(r))), per(name, ("ref", tag(r)))
            tsu, tru = per(name, ("stemstep", tag(r))), per(name, ("refstep", tag(r)))
            e0 = ratio_err(ts, tr, r)
            e_sr = ratio_err(ts, tru, r)
            e_rs = ratio_err(tsu, tr, r)
            rows.append([name, r, e0, e_sr, e_sr - e0, e_rs, e_rs - e0])
    write_csv("supply_step.csv", ["corner", "rstem_ohm", "err_no_step_pct", "err_stem_then_ref_pct",
                                  "shift_stem_then_ref_pct", "err_ref_then_stem_pct", "shift_ref_then_stem_pct"], rows)
    md.append(table(f"(c) Supply {DV_STEP * 1e3:g} mV higher in the second window (model)",
                    ["corner", "stem (kOhm)", "error, no step (%)", "stem, then ref +10 mV (%)", "shift (%)",
                     "ref, then stem +10 mV (%)", "shift (%)"], rows))

    rows = []
    for name in corners:
        for r in POINTS:
            e0 = ratio_err(per(name, ("stem", tag(r))), per(name, ("ref", tag(r))), r)
            for lead in LEADS:
                lt = f"{lead * 1e12:g}p"
                e = ratio_err(per(name, ("stemlead", tag(r), lt)), per(name, ("reflead", tag(r), lt)), r)
                rows.append([name, r, lead * 1e12, e0, e, (e - e0) / (lead * 1e12)])
    write_csv("lead.csv", ["corner", "rstem_ohm", "lead_pf", "err_no_lead_pct", "err_pct", "shift_per_pf_pct"], rows)
    md.append(table("(d) Lead capacitance on STEM beyond REF's 5 pF (model)",
                    ["corner", "stem (kOhm)", "lead (pF)", "error, no lead (%)", "error (%)", "shift per pF (%)"], rows))

    rows = []
    bench_uw = {}
    for r in POINTS:
        text = (OUT / f"power_tt_{tag(r)}.log").read_text()
        m = re.search(r"supply_uw\s*=\s*(" + model._NUMBER + ")", text)
        if not m:
            print(f"model_records: no supply_uw in the power bench's log at {tag(r)}", file=sys.stderr)
            return 1
        bench_uw[r] = float(m[1])
    for r in STEMS:
        uw = model.need(got["tt"][("stem", tag(r))], "supply_uw", f"tt stem {tag(r)}")
        rows.append(["tt", r, uw, bench_uw.get(r, float("nan"))])
    write_csv("power_tt.csv", ["corner", "rstem_ohm", "model_supply_uw", "transistors_power_bench_uw"], rows)
    md.append(table("(e) Supply power of the macro's VDD pin at tt: model, and the power bench (extracted transistors)",
                    ["corner", "stem (kOhm)", "model (uW)", "transistors, power bench (uW)"], rows))
    (OUT / "records.md").write_text("\n".join(md))
    print((OUT / "records.md").read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
