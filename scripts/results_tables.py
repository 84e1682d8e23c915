#!/usr/bin/env python3
"""Osavia results tables: README.md's and doc/datasheet.md's, written from a sign-off run."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

CONFIGS = ["signoff/osavia.toml", "signoff/osavia_afe.toml"]
LIMITS = "signoff/osavia.limits.toml"
TARGETS = ["README.md", "doc/datasheet.md"]
BEGIN = "<!-- results table: begin -->"
END = "<!-- results table: end -->"
COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]

# what each bench simulates
SOURCE = {
    "whole": "extraction, RTL in Icarus (d_cosim)",
    "ratio": "extraction",
    "jitter": "extraction",
    "startup": "extraction",
    "power": "extraction",
    "idle": "extraction",
    "vddi_dip": "extraction",
    "model": "model against the extraction",
    "logic": "RTL in Icarus",
    "flow": "flow (routed sequencer)",
    "hdr": "schematic",
    "sw": "schematic",
    "drv": "schematic",
    "trig": "schematic",
    "trigloop": "schematic",
    "buf": "schematic",
}
# benches with no analog corner: where their rows ran instead
NO_CORNER = {
    "logic": "Icarus, no analog corner",
    "flow": "slow and fast Liberty corners",
}


class TableError(Exception):
    pass


def spec_rows(root):
    """about string -> (row name, bench, specification or project)."""
    rows = {}
    for path, owner in [(LIMITS, "specification")] + [(c, "project") for c in CONFIGS]:
        with open(root / path, "rb") as handle:
            data = tomllib.load(handle)
        for spec in data.get("spec", []):
            about = spec.get("about")
            if not about or "figure" not in spec:
                raise TableError(f"{path}: row {spec.get('name')} has no about or figure")
            if about in rows:
                raise TableError(f"{path}: two rows share the about string {about!r}")
            rows[about] = (spec["name"], spec["figure"].split(".")[0], owner)
    return rows


def read_table(path):
    """The rows of a spec table.md as dicts of COLUMNS."""
    if not path.is_file():
        raise TableError(f"missing spec table: {path}")
    lines = [line.rstrip("\n") for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise TableError(f"{path}: no rows")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header != COLUMNS:
        raise TableError(f"{path}: unexpected header {header}")
    if not re.fullmatch(r"\|(---\|)+", lines[1].replace(" ", "")):
        raise TableError(f"{path}: no separator line")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        if not (line.startswith("|") and line.endswith("|")):
            raise TableError(f"{path}:{number}: unparsed line {line!r}")
        cells = [cell.strip() for cell in line[1:-1].split("|")]
        if len(cells) != len(COLUMNS):
            raise TableError(f"{path}:{number}: {len(cells)} cells, not {len(COLUMNS)}")
        rows.append(dict(zip(COLUMNS, cells)))
    return rows


def table_lines(tables, rows_of):
    out = ["| row | parameter | limit | worst | unit | where | status | from | bench |",
           "|---|---|---|---|---|---|---|---|---|"]
    seen = set()
    for config, rows in tables:
        for row in rows:
            if row["Row"] not in rows_of:
                raise TableError(f"{config}: row {row['Row']!r} is in no configuration")
            name, bench, owner = rows_of[row["Row"]]
            if name in seen:
                continue
            seen.add(name)
            if bench not in SOURCE:
                raise TableError(f"{config}: bench {bench} of row {name} has no source listed")
            where = NO_CORNER.get(bench, row["Where"])
            label = name if owner == "specification" else f"{name} (project)"
            out.append("| " + " | ".join([label, row["Row"], row["Limit"], row["Worst"], row["Unit"],
                                          where, row["Status"], SOURCE[bench],
                                          f"{bench} ({Path(config).stem})"]) + " |")
    return out


def replace_block(text, block, path):
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise TableError(f"{path}: needs one {BEGIN} and one {END}")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    return head + BEGIN + "\n" + "\n".join(block) + "\n" + END + tail


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the run the tables come from, as the documents name it "
                        "(for example: CI on a fresh clone, commit abc1234, 2026-12-26, 24 minutes)")
    parser.add_argument("--build", default="build/signoff",
                        help="folder of the sign-off runs (build/signoff)")
    args = parser.parse_args()
    root = Path(__file__).resolve().parent.parent
    try:
        rows_of = spec_rows(root)
        tables = []
        for config in CONFIGS:
            name = Path(config).stem
            tables.append((config, read_table(root / args.build / name / "spec" / "table.md")))
        block = [f"Written by scripts/results_tables.py from the spec tables of {args.run} "
                 "(build/signoff/NAME/spec/table.md of each configuration); not edited by hand.",
                 ""] + table_lines(tables, rows_of)
        for target in TARGETS:
            path = root / target
            path.write_text(replace_block(path.read_text(), block, target))
    except (TableError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"results_tables: {error}", file=sys.stderr)
        return 1
    print(f"results_tables: wrote {', '.join(TARGETS)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
