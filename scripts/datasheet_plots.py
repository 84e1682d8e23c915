"""Generates the datasheet's plots doc/ratio_error.png, doc/supply_power.png and doc/startup.png.

    python3 scripts/datasheet_plots.py CI_SPEC_DIR

CI_SPEC_DIR is the spec folder of a `signoff run signoff/osavia.toml` (build/signoff/osavia/spec in
the clone that CI ran); the transistor runs come from `make datasheet-data` (build/datasheet) and the
model's curves from `make model-records` (build/model_records). Each plot names the runs its data
come from. Needs matplotlib (pip install matplotlib); nothing in CI runs this script.
"""
import csv
import glob
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model  # noqa: E402

plt = None

CORNERS = ["tt", "ss_cold", "ff_hot"]
# the sequencer's window timeout, 2^19 clk at 10 MHz, over 64 periods of 1.386 Rstem C0 (1 nF)
TIMEOUT_KOHM = 2**19 / 10e6 / 64 / (1.386 * 1e-9) / 1e3
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:green"}
DS = "build/datasheet"
REC = "build/model_records"


def fail(msg):
    sys.exit("datasheet_plots: " + msg)


def figure_in_log(path, name):
    """The last 'name=value' that signoff sim printed in a log; the run's own folder (the log's path
    without .log) must hold ngspice logs with no 'unrecognized parameter' line."""
    if not os.path.exists(path):
        fail("missing " + path + " (make datasheet-data)")
    try:
        bad = model.unrecognized_in_runs(path[:-len(".log")])
    except model.BenchError as error:
        fail(str(error))
    if bad:
        fail("; ".join(bad[:3]))
    found = re.findall(r"\b%s=([-+0-9.eE]+)" % name, open(path).read())
    if not found:
        fail("no %s in %s" % (name, path))
    return float(found[0])


def ci_values(spec_dir):
    """Rows of values.csv from a signoff run: {(row, where): value}."""
    path = os.path.join(spec_dir, "values.csv")
    if not os.path.exists(path):
        fail("missing " + path)
    out = {}
    with open(path) as f:
        for r in csv.DictReader(f):
            out[(r["row"], r["where"])] = float(r["value"])
    return out


def read_csv(path):
    if not os.path.exists(path):
        fail("missing " + path + " (make model-records)")
    with open(path) as f:
        return list(csv.DictReader(f))


def small(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)
    print("wrote", path)


def plot_ratio(ci):
    fig, ax = plt.subplots(figsize=(6.4, 3.9))
    rows = read_csv(os.path.join(REC, "ratio_vs_stem.csv"))
    for c in CORNERS:
        pts = sorted((float(r["rstem_ohm"]), float(r["ratio_err_pct"])) for r in rows if r["corner"] == c)
        if not pts:
            fail("no model ratio points for " + c)
        ax.plot([p[0] / 1e3 for p in pts], [p[1] for p in pts], "-", color=COLOURS[c], label=c + " model")
        tr = [(5.0, figure_in_log("%s/ratio_5e3_%s.log" % (DS, c), "err_pct")),
              (10.0, ci[("ratio_10k", c + " rstem=10000.0")]),
              (47.0, ci[("function", c)]),  # from the sequencer's counts
              (200.0, ci[("ratio_200k", c + " rstem=200000.0")])]
        ax.plot([p[0] for p in tr], [p[1] for p in tr], "o", color=COLOURS[c], label=c + " extracted")
    ax.axhspan(-3, 3, color="0.93", zorder=0)
    ax.axvspan(10, 200, color="0.88", zorder=0)
    ax.axvline(TIMEOUT_KOHM, color="0.4", ls="--", lw=0.8)
    ax.text(TIMEOUT_KOHM * 0.97, 2.4, "sequencer times out\nabove %.0f kOhm" % TIMEOUT_KOHM,
            fontsize=6, color="0.3", ha="right")
    ax.set_xscale("log")
    ax.set_xlabel("stem resistance (kOhm), Rref = 100 kOhm")
    ax.set_ylabel("ratio error (%)")
    ax.set_title("Ratio error against the stem", fontsize=10)
    ax.legend(fontsize=7, ncol=2, loc="upper center")
    ax.text(0.01, 0.02, "lines: model (make model-records); points: extracted layout (signoff run, make datasheet-data)\n"
            "shaded: the specified 10..200 kOhm and the 3 % limit", transform=ax.transAxes, fontsize=6)
    small(fig, "doc/ratio_error.png")


def plot_power(ci):
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    rows = read_csv(os.path.join(REC, "power_tt.csv"))
    pts = sorted((float(r["rstem_ohm"]), float(r["model_supply_uw"])) for r in rows)
    ax.plot([p[0] / 1e3 for p in pts], [p[1] for p in pts], "-", label="model, tt")
    tr = []
    for log in glob.glob(DS + "/power_*.log"):
        r = float(re.search(r"power_([0-9.e+]+)\.log", log).group(1))
        tr.append((r / 1e3, figure_in_log(log, "supply_uw")))
    tr.sort()
    ax.plot([p[0] for p in tr], [p[1] for p in tr], "o", label="extracted, tt")
    ax.axhline(180, color="0.6", ls="--", lw=0.8)
    ax.text(5.2, 183, "180 uW limit at 10 kOhm", fontsize=7, color="0.4")
    ax.set_xscale("log")
    ax.set_yscale("log")
    ax.set_xlabel("stem resistance (kOhm)")
    ax.set_ylabel("VDD supply power (uW)")
    ax.set_title("Supply power of the macro, stem selected, tt", fontsize=10)
    ax.legend(fontsize=7)
    ax.text(0.01, 0.02, "points: make datasheet-data (signoff sim power --corner tt); line: make model-records",
            transform=ax.transAxes, fontsize=6)
    small(fig, "doc/supply_power.png")


def plot_startup():
    waves = glob.glob(DS + "/startup_tt/spec/startup/tt/startup_wave.txt")
    if not waves:
        fail("missing the start-up waveform (make datasheet-data)")
    cols = list(zip(*[list(map(float, l.split())) for l in open(waves[0]) if l.strip()]))
    t = [x * 1e6 for x in cols[0]]
    fig, ax = plt.subplots(figsize=(6.4, 3.4))
    for k, name in ((1, "EN"), (3, "CT"), (5, "DRV"), (7, "OSC")):
        ax.plot(t, cols[k], lw=0.8, label=name)
    first = figure_in_log(DS + "/startup_tt.log", "first_edge_us")
    ax.axvline(2 + first, color="0.5", ls=":", lw=0.8)
    ax.set_xlabel("time (us), EN rises at 2 us")
    ax.set_ylabel("V")
    ax.set_title("Start-up at 200 kOhm, tt, extracted: first edge %.0f us after EN" % first, fontsize=10)
    ax.legend(fontsize=7, loc="right")
    ax.text(0.01, 0.02, "make datasheet-data (signoff sim signoff/osavia.toml startup --corner tt)",
            transform=ax.transAxes, fontsize=6)
    small(fig, "doc/startup.png")


def main():
    global plt
    if len(sys.argv) != 2:
        fail("usage: python3 scripts/datasheet_plots.py CI_SPEC_DIR")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    ci = ci_values(sys.argv[1])
    plot_startup()
    plot_power(ci)
    plot_ratio(ci)


if __name__ == "__main__":
    main()
