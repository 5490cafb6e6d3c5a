#!/usr/bin/env python3
"""The datasheet's table of electrical characteristics, from a sign-off run.

    python3 tools/datasheet.py VALUES_CSV RUN DATASHEET_MD

VALUES_CSV is the spec/values.csv that `signoff run signoff/heltra.toml` leaves
(one line a row and place: row, where, value, unit, netlist); the limits come from
the configuration's [[spec]] rows (signoff/heltra.limits.toml, the locked copy, and
signoff/heltra.toml, the project's own rows). RUN is the words that name the run
(e.g. "CI run at commit abc1234"). The table replaces the text between the markers
'<!-- begin table: tools/datasheet.py -->' and '<!-- end table -->' in DATASHEET_MD.

For each row: least, typical (the tt value; for mismatch rows the tt samples'
mean), greatest, the worst value and where it was met (the one nearest its limit,
or past it), the margin (distance of the worst from the nearer limit, negative
when missed) and the source of the figure (SOURCE below). A row with no value in
the run is printed as "not measured". A missing or garbled file stops it (exit 1).
"""

import csv
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIGS = ("signoff/heltra.limits.toml", "signoff/heltra.toml")
BEGIN, END = "<!-- begin table: tools/datasheet.py -->", "<!-- end table -->"
ARRAY = "transistors, extracted leg array (other blocks schematic)"
SOURCE = {
    "phase_margin": "transistors, schematic regulator and bias",
    "model_eye": "model against transistors (extracted leg array)",
    "model_eye_ratio": "model (parameters from block runs, extracted leg array)",
    "logic_bench": "Icarus, the logic against a behavioural model",
    "logic_reset": "Icarus",
    "slack_slow": "OpenROAD flow, routed logic",
    "slack_fast": "OpenROAD flow, routed logic",
    "route": "OpenROAD flow, routed logic",
}


class BadInput(Exception):
    pass


def limits(root=ROOT):
    """{row: spec table} of every [[spec]] in the configuration files, in their order."""
    rows = {}
    for name in CONFIGS:
        path = root / name
        if not path.exists():
            raise BadInput(f"{path} is missing")
        try:
            data = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise BadInput(f"{path}: {error}") from None
        for spec in data.get("spec", []):
            rows[spec["name"]] = spec
    return rows


def read_values(path):
    """{row: [(where, value)]} from a values.csv."""
    if not path.exists():
        raise BadInput(f"{path} is missing")
    values = {}
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise BadInput(f"{path} has no row, where and value columns")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise BadInput(f"{path}: row {line.get('row')!r} has the value {line.get('value')!r}") from None
            values.setdefault(line["row"], []).append((line["where"], value))
    return values


def margin(spec, value):
    """Distance of value from the nearer limit of the row; negative when it is past one."""
    sides = []
    if "min" in spec:
        sides.append(value - spec["min"])
    if "max" in spec:
        sides.append(spec["max"] - value)
    if not sides:
        raise BadInput(f"row {spec['name']} has no limit")
    return min(sides)


def summary(spec, points):
    """least, typical, greatest, (worst where, worst value), margin of one row's points."""
    numbers = [v for _, v in points]
    worst = min(points, key=lambda p: margin(spec, p[1]))
    typical = [v for w, v in points if w == "tt" or w.startswith("tt sample")]
    typ = sum(typical) / len(typical) if typical else None
    return min(numbers), typ, max(numbers), worst, margin(spec, worst[1])


def number(x):
    return "-" if x is None else f"{x:.4g}"


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f">= {spec['min']:g}")
    if "max" in spec:
        parts.append(f"<= {spec['max']:g}")
    return ", ".join(parts)


def table(specs, values):
    lines = ["| row | limit | unit | least | typical | greatest | worst (where) | margin | source | status |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for name, spec in specs.items():
        about = spec.get("about", name)
        unit = spec.get("unit", "")
        source = SOURCE.get(name, ARRAY)
        tag = " (stretch)" if spec.get("stretch") else ""
        if name not in values:
            lines.append(f"| {name}: {about}{tag} | {limit_text(spec)} | {unit} | | | | | | {source} | not measured |")
            continue
        least, typ, greatest, (where, worst), room = summary(spec, values[name])
        status = "met" if room >= 0 else ("missed, gates nothing" if spec.get("stretch") else "missed")
        lines.append(f"| {name}: {about}{tag} | {limit_text(spec)} | {unit} | {number(least)} | {number(typ)} | "
                     f"{number(greatest)} | {number(worst)} ({where}) | {number(room)} | {source} | {status} |")
    return "\n".join(lines)


def splice(text, block):
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise BadInput("the datasheet has not one pair of table markers")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    return f"{head}{BEGIN}\n{block}\n{END}{tail}"


def main(argv):
    if len(argv) != 4:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    values_csv, run, sheet = pathlib.Path(argv[1]), argv[2], pathlib.Path(argv[3])
    try:
        block = (f"Generated by tools/datasheet.py from the {run}; do not edit by hand.\n\n"
                 + table(limits(), read_values(values_csv)))
        if not sheet.exists():
            raise BadInput(f"{sheet} is missing")
        sheet.write_text(splice(sheet.read_text(), block))
    except BadInput as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
