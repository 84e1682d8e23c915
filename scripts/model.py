"""Osavia model bench: fits model/osavia_afe.va from the block benches and compares its loop with the transistors' (doc/model.md)."""
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STEMS = (10e3, 100e3, 200e3)
C0 = 1e-9
CPAD = 5e-12
RREF = 100e3
# rising OSC edges 1 and 2 settle; the mean period is over edges 3 to 3 + NMEAS
NMEAS = 2
# the transistors' run length is set from the design's thresholds with 8% to spare (their own
# thresholds and delay lengthen it by up to 3.5%), so that a slipped leaf does not change it
VSPH_DESIGN, VSPL_DESIGN = 1.2, 0.6

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_VALUE = re.compile(rf"^\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*({_NUMBER})(?:\s|$)")
_ERROR = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|"
                    r"no such command|undefined parameter|unable to open|could not find|failed!|"
                    r"too (few|many) parameters|unrecognized parameter", re.I)


class BenchError(Exception):
    pass


def figures(text):
    """{name: last value} of the 'name = number' lines that meas and print write."""
    found = {}
    for line in text.splitlines():
        match = _VALUE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def log_errors(text):
    """The lines of an ngspice log that make its run fail: errors, and parameters that it ignored."""
    return [line.strip() for line in text.splitlines() if _ERROR.search(line)]


def checked_log(text, returncode, name, log):
    """The figures of an ngspice log, or BenchError if ngspice failed or the log holds an error line."""
    bad = log_errors(text)
    if returncode != 0 or bad:
        raise BenchError(f"{name}: ngspice exit {returncode}; {'; '.join(bad[:3])} (see {log})")
    return figures(text)


_UNRECOGNIZED = re.compile(r"unrecognized parameter", re.I)


def unrecognized_in_runs(folder):
    """ngspice's 'unrecognized parameter' lines in every log that a `signoff sim --out folder` run wrote
    (folder/spec/BENCH/CORNER/*.log), each with its log; BenchError if the run wrote no log."""
    logs = sorted(Path(folder).glob("spec/**/*.log"))
    if not logs:
        raise BenchError(f"no ngspice log under {folder}/spec")
    return [f"{log}: {line.strip()}" for log in logs
            for line in log.read_text(errors="replace").splitlines() if _UNRECOGNIZED.search(line)]


def ngspice(deck, name, folder):
    """Write deck as folder/name.sp, run ngspice -b on it in folder; return its figures, or raise."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    return checked_log(log.read_text(errors="replace"), done.returncode, name, log)


def need(values, name, where):
    value = values.get(name)
    if value is None or not math.isfinite(value):
        raise BenchError(f"{where}: figure {name} missing or not a number")
    return value


def block_deck(bench, header, netlist):
    """A block bench as it is, its .include ../circuits/... lines replaced by the corner's header and netlist."""
    lines = (ROOT / "benches" / bench).read_text().splitlines()
    body = [line for line in lines[1:] if not re.match(r"\s*\.include\s+\S*circuits/", line, re.I)]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"


def compile_model(folder):
    osdi = Path(folder) / "osavia_afe.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model" / "osavia_afe.va"), "-o", str(osdi)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not osdi.exists():
        raise BenchError(f"openvaf failed: {(done.stdout + done.stderr).strip()[-400:]}")
    return osdi


def fit(folder, header, netlist, vdd):
    """Run the block benches and fit the model's parameters. Returns (parameters, block figures).

    vsph, vspl   trig.sp: static switching points (0.03 mV/us ramps), trigger on an ideal supply vdd
    vnom         the supply those points were read at (the corner's vdd)
    ksph, kspl   trig.sp: static points from its last run, on vdd + dvsup_hi_v, less those at vdd,
                 over dvsup_hi_v (V/V)
    td           trigger delay at 60 mV/us (the 10 kOhm loop's slew, where delay weighs most) plus the
                 driver's delay, mean of the two edges: (up + fall + dn + rise)/2. The model's drive
                 switches td after its decision, with an edge of about a nanosecond.
    rup          hdr ron_ohm + drv rout_up_ohm + sw ron_stem_p_ohm (pad drawn up to VDD)
    rdn          drv rout_dn_ohm + sw ron_stem_n_ohm (pad pushed down to VSS)
    rhdr         hdr ron_ohm (lowers the trigger's supply VDDI by the drive current)
    iq           trigloop i_trig_ua: the trigger's mean current in its loop (other blocks draw nA)
    cdyn         drv.sp: the driver's own charge a cycle over vdd, (i_mean - i_load)/fin/vdd, less
                 the 5 pF pad that the fixture holds itself (0 if negative)
    rdis         hdr tau_dis_us / 1 nF (CT discharge while EN is low)
    """
    trig = ngspice(block_deck("trig.sp", header, netlist), "trig", folder)
    drv = ngspice(block_deck("drv.sp", header, netlist), "drv", folder)
    sw = ngspice(block_deck("sw.sp", header, netlist), "sw", folder)
    hdr = ngspice(block_deck("hdr.sp", header, netlist), "hdr", folder)
    loop = ngspice(block_deck("trigloop.sp", header, netlist), "trigloop", folder)
    blocks = {"trig": trig, "drv": drv, "sw": sw, "hdr": hdr, "trigloop": loop}

    def get(bench, name):
        return need(blocks[bench], name, bench)

    vsph = get("trig", "vsph_static_v")
    vspl = get("trig", "vspl_static_v")
    fin = 72e3
    p = {
        "vsph": vsph,
        "vspl": vspl,
        "vnom": vdd,
        "ksph": (get("trig", "vsph_static_hi_v") - vsph) / get("trig", "dvsup_hi_v"),
        "kspl": (get("trig", "vspl_static_hi_v") - vspl) / get("trig", "dvsup_hi_v"),
        "td": 0.5e-9 * (get("trig", "delay_up_60mv_ns") + get("drv", "delay_fall_ns")
                        + get("trig", "delay_dn_60mv_ns") + get("drv", "delay_rise_ns")),
        "rup": get("hdr", "ron_ohm") + get("drv", "rout_up_ohm") + get("sw", "ron_stem_p_ohm"),
        "rdn": get("drv", "rout_dn_ohm") + get("sw", "ron_stem_n_ohm"),
        "rhdr": get("hdr", "ron_ohm"),
        "iq": get("trigloop", "i_trig_ua") * 1e-6,
        "cdyn": max(0.0, (get("drv", "i_mean_ua") - get("drv", "i_load_ua")) * 1e-6 / fin / vdd - CPAD),
        "rdis": get("hdr", "tau_dis_us") * 1e-6 / C0,
    }
    if not vsph > vspl > 0:
        raise BenchError(f"fit: thresholds out of order, vsph {vsph} vspl {vspl}")
    for name, value in p.items():
        if not math.isfinite(value):
            raise BenchError(f"fit: {name} is not a number")
    return p, blocks


def model_card(p, name="osavia_afe_fit"):
    return f".model {name} osavia_afe " + " ".join(f"{key}={value:.9g}" for key, value in p.items())


def step(rstem):
    """ratio.sp's step rule: 1/3200 of the nominal period, at most 21.65 ns."""
    return min(1.386 * rstem * C0 / 3200, 21.65e-9)


def fixture_lines(path):
    """A bench include's lines, with its own includes of benches/ expanded in place."""
    lines = []
    for line in path.read_text().splitlines():
        include = re.match(r"\s*\.include\s+(\S+)\s*$", line, re.I)
        if include and (path.parent / include.group(1)).resolve().parent == path.parent.resolve():
            lines += fixture_lines(path.parent / include.group(1))
        else:
            lines.append(line)
    return lines


def fixture(header, netlist, params=None, extra=""):
    """benches/fixture.inc on the corner's header and netlist; with params, the model replaces the macro."""
    out = [f".include {header}", f".include {netlist}"]
    for line in fixture_lines(ROOT / "benches" / "fixture.inc"):
        if re.match(r"\s*\.include\s+\S*circuits/osavia_afe", line, re.I):
            continue
        if params is not None and re.match(r"\s*Xdut\s", line, re.I):
            nodes = line.split()[1:9]
            out += [f"Ndut {' '.join(nodes)} osavia_afe_fit", model_card(params)]
            continue
        out.append(line)
    if params is not None:
        out += [".option method=gear", ".ic v(ct)=0"]
    return "\n".join(out) + "\n" + extra


def run_length(rstem, vdd, vsph, vspl, spare, nmeas=NMEAS):
    """Time from EN to rising OSC edge 3 + nmeas, with spare (a share) and 1 us: the first charge from 0 V
    to VSPH and discharge to VSPL (edge 1), then 2 + nmeas periods of R (C0 + the CT and REF pads)
    (ln((VDD-VSPL)/(VDD-VSPH)) + ln(VSPH/VSPL))."""
    rc = rstem * (C0 + 2 * CPAD)
    first = math.log(vdd / (vdd - vsph)) + math.log(vsph / vspl)
    cycle = math.log((vdd - vspl) / (vdd - vsph)) + math.log(vsph / vspl)
    return (1 + spare) * rc * (first + (2 + nmeas) * cycle) + 1e-6


def loop_deck(header, netlist, rstem, vdd, params=None, osdi=None, nmeas=NMEAS, channel="stem", extra="", pre="",
              control=""):
    """One channel from EN at 2 us, SEL high throughout (stem) or low from 1 ns (ref): mean period over
    rising OSC edges 3 to 3 + nmeas. With params, the model (compiled into osdi) stands for the macro,
    and its own thresholds and lag set the run's length. extra: more netlist lines; pre: control
    lines before the transient; control: after it."""
    rloop = rstem if channel == "stem" else RREF
    tmax = step(rloop)
    if params is None:
        tstop = 2e-6 + run_length(rloop, vdd, VSPH_DESIGN, VSPL_DESIGN, 0.08, nmeas)
    else:
        tstop = 2e-6 + run_length(rloop, vdd, params["vsph"], params["vspl"], 0.04, nmeas) + 4 * (3 + nmeas) * params["td"]
    kind = "model" if params is not None else "transistors"
    tsel = "1" if channel == "stem" else "1n"
    lines = [f"Osavia {kind} loop, {channel} channel, stem {rstem:g} Ohm",
             f".param rstem={rstem:g} ten=2u tsel={tsel} toff=1",
             fixture(header, netlist, params, extra),
             ".csparam vlog_c={vlogic}",
             ".save v(osc) v(vdda) i(vimeas)",
             ".control"]
    if osdi:
        lines.append(f"pre_osdi {osdi}")
    lines += [pre,
              f"tran {tmax:.6g} {tstop:.6g} 0 {tmax:.6g}",
              "let half = vlog_c/2",
              "meas tran t_a when v(osc)=$&half rise=3",
              f"meas tran t_b when v(osc)=$&half rise={3 + nmeas}",
              f"let period_us = (t_b - t_a)/{nmeas}*1e6",
              "print period_us",
              control,
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def compare(folder, header, netlist, vdd, params, osdi, stems=STEMS):
    """Transistors' and model's periods at each stem; returns {rstem: (t_transistors, t_model)}."""
    out = {}
    for rstem in stems:
        tag = f"{rstem / 1e3:g}k"
        trans = ngspice(loop_deck(header, netlist, rstem, vdd), f"loop_transistors_{tag}", folder)
        model = ngspice(loop_deck(header, netlist, rstem, vdd, params, osdi.name), f"loop_model_{tag}", folder)
        out[rstem] = (need(trans, "period_us", f"transistors {tag}"), need(model, "period_us", f"model {tag}"))
    return out


def period_errors(periods):
    """Figure lines of the comparison and its signed worst: the error of the largest magnitude, with its
    sign. periods: {rstem: (t_transistors, t_model)}."""
    lines, errors = [], []
    for rstem, (t_trans, t_model) in periods.items():
        if not (math.isfinite(t_trans) and math.isfinite(t_model) and t_trans > 0):
            raise BenchError(f"period at {rstem:g} Ohm: transistors {t_trans}, model {t_model}")
        err = 100 * (t_model - t_trans) / t_trans
        tag = f"{rstem / 1e3:g}k"
        lines += [f"period_transistors_{tag}_us = {t_trans:.7g}", f"period_model_{tag}_us = {t_model:.7g}",
                  f"period_err_{tag}_pct = {err:.5g}"]
        errors.append(err)
    return lines, signed_worst(errors)


def signed_worst(errors):
    """The error of the largest magnitude, with its sign; the first of equal magnitudes."""
    if not errors:
        raise BenchError("no error to take the worst of")
    worst = errors[0]
    for err in errors[1:]:
        if abs(err) > abs(worst):
            worst = err
    return worst


def printable(p):
    """The fitted parameters as figures, in the units their names say."""
    return {"vsph_v": p["vsph"], "vspl_v": p["vspl"], "ksph": p["ksph"], "kspl": p["kspl"],
            "td_ns": p["td"] * 1e9, "rup_ohm": p["rup"], "rdn_ohm": p["rdn"], "rhdr_ohm": p["rhdr"],
            "iq_ua": p["iq"] * 1e6, "cdyn_pf": p["cdyn"] * 1e12, "rdis_ohm": p["rdis"]}


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model: signoff's environment is incomplete: {error}", file=sys.stderr)
        return 2
    try:
        osdi = compile_model(folder)
        params, _ = fit(folder, header, netlist, vdd)
        periods = compare(folder, header, netlist, vdd, params, osdi)
        lines, worst = period_errors(periods)
    except BenchError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    lines += [f"{name} = {value:.7g}" for name, value in printable(params).items()]
    lines.append(f"period_err_pct = {worst:.5g}")
    if not all(math.isfinite(float(line.split("=")[1])) for line in lines):
        print("model: a figure is not a number", file=sys.stderr)
        return 1
    print("\n".join(lines))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model: CPU time of openvaf and ngspice {cpu.ru_utime + cpu.ru_stime:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
