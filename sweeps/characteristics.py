"""Writes doc/datasheet_characteristics.rst from a sign-off run's spec/values.csv."""
import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COLUMNS = ["row", "where", "value", "unit", "netlist"]
BLOCK_BENCHES = {"ea_block", "ea_dc", "pgood_block", "bias_start", "bias_enable", "enable_threshold", "limit_block"}


def load_config(path, root=ROOT, included=False):
    """Rows, benches and corners of a configuration and the files that it includes, included ones first.
    Rows of an included file are the specification's, those of the named file the project's own."""
    path = Path(path)
    if not path.is_absolute():
        path = root / path
    if not path.exists():
        raise SystemExit(f"{path}: missing")
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    config = {"spec": [], "bench": [], "corner": []}
    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    for include in includes:
        inner = load_config(include, root, included=True)
        for key in config:
            config[key] += inner[key]
    for key in config:
        config[key] += data.get(key, [])
    for spec in data.get("spec", []):
        spec["own"] = not included
    return config


def source(bench):
    if bench in BLOCK_BENCHES:
        return "schematic, block alone"
    if bench == "model":
        return "model and extracted blocks"
    return "extracted blocks"


def read_values(path):
    """Lines of values.csv grouped by row, each as (where, value, unit)."""
    path = Path(path)
    if not path.exists():
        raise SystemExit(f"{path}: missing")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [c for c in COLUMNS if c not in (reader.fieldnames or [])]
        if missing:
            raise SystemExit(f"{path}: no column {', '.join(missing)}")
        rows = {}
        for number, line in enumerate(reader, start=2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise SystemExit(f"{path}:{number}: cannot read value {line['value']!r}")
            if not math.isfinite(value):
                raise SystemExit(f"{path}:{number}: value {line['value']!r} is not a number")
            if not line["row"] or not line["where"]:
                raise SystemExit(f"{path}:{number}: empty row or where")
            rows.setdefault(line["row"], []).append((line["where"], value, line["unit"] or ""))
    if not rows:
        raise SystemExit(f"{path}: no values")
    return rows


def split_where(where):
    """'typical vdd=3.3, 3sigma of 30 samples' gives ('typical', 'vdd=3.3')."""
    head = where.split(",")[0].split()
    return head[0], " ".join(head[1:])


def number(value):
    return f"{value:.5g}"


def typical_value(spec, lines, corner):
    """The typical corner's figure; the mean for a 3 sigma row, one figure each condition of its at."""
    groups = {}
    for where, value, _ in lines:
        name, condition = split_where(where)
        if name == corner:
            groups.setdefault(condition, []).append(value)
    if not groups:
        return "none"
    parts = []
    for condition, values in groups.items():
        if spec.get("statistic") == "3sigma":
            if len(values) != 2:
                raise SystemExit(f"{spec['name']}: {len(values)} lines for a 3 sigma row at {corner} {condition}")
            value = number(sum(values) / 2)
        elif len(values) != 1:
            raise SystemExit(f"{spec['name']}: {len(values)} lines at {corner} {condition}")
        else:
            value = number(values[0])
        parts.append(f"{value} ({condition})" if len(groups) > 1 else value)
    return ", ".join(parts)


def limit(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"exactly {number(low)}" if low == high else f"{number(low)} to {number(high)}{unit}"
    elif low is not None:
        text = f"{number(low)}{unit} or more"
    elif high is not None:
        text = f"{number(high)}{unit} or less"
    else:
        text = "none"
    notes = [word for word, flag in [("stretch", spec.get("stretch")), ("own", spec.get("own"))] if flag]
    return text + (f" ({', '.join(notes)})" if notes else "")


def escape(text):
    for char in "\\*`|":
        text = text.replace(char, "\\" + char)
    return text


def table_rows(config, values, run_name, commit):
    benches = {bench["name"] for bench in config["bench"]}
    typical = [c["name"] for c in config["corner"] if c.get("process") == "tt"]
    if len(typical) != 1:
        raise SystemExit(f"configuration has {len(typical)} typical (tt) corners")
    known = {spec["name"] for spec in config["spec"]}
    unknown = [name for name in values if name not in known]
    if unknown:
        raise SystemExit(f"values.csv holds rows the configuration lacks: {', '.join(unknown)}")

    rows = []
    for spec in config["spec"]:
        bench = spec["figure"].split(".")[0]
        lines = values.get(spec["name"])
        if lines and bench not in benches:
            raise SystemExit(f"{spec['name']}: values from bench {bench}, which the configuration lacks")
        row = {"row": spec["name"], "conditions": spec.get("about", ""), "limit": limit(spec),
               "source": source(bench)}
        if lines:
            figures = [value for _, value, _ in lines]
            units = {unit for _, _, unit in lines}
            row.update(min=number(min(figures)), typ=typical_value(spec, lines, typical[0]),
                       max=number(max(figures)), unit=units.pop() if len(units) == 1 else spec.get("unit", ""),
                       run=f"{run_name} {commit}, {bench}")
        else:
            row.update(min="", typ="not measured", max="", unit=spec.get("unit", ""), run="none")
        rows.append(row)
    return rows


def render(rows, commit, run_name):
    out = [f".. Generated by sweeps/characteristics.py from spec/values.csv of the {run_name} run of commit {commit}.",
           "   Run make characteristics to write it again, never edit it by hand.", "",
           f"The figures are from ``spec/values.csv`` of the {escape(run_name)} run of commit {escape(commit)}.", "",
           ".. list-table::", "   :header-rows: 1", "   :widths: 14 30 8 8 8 6 12 10 10", ""]
    header = ["row", "conditions", "min", "typ", "max", "unit", "limit", "source", "run"]
    keys = ["row", "conditions", "min", "typ", "max", "unit", "limit", "source", "run"]
    for index, name in enumerate(header):
        out.append(f"   {'* -' if index == 0 else '  -'} {name}")
    for row in rows:
        for index, key in enumerate(keys):
            text = f"``{row[key]}``" if key == "row" else escape(row[key])
            out.append(f"   {'* -' if index == 0 else '  -'} {text}".rstrip())
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet table from a sign-off run")
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("commit")
    parser.add_argument("run_name")
    parser.add_argument("--config", default="signoff/eldrail.toml")
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet_characteristics.rst"))
    args = parser.parse_args(argv)
    if not args.commit.strip() or not args.run_name.strip():
        raise SystemExit("commit and run name must not be empty")

    config = load_config(args.config)
    values = read_values(args.values)
    rows = table_rows(config, values, args.run_name, args.commit)
    Path(args.out).write_text(render(rows, args.commit, args.run_name))


if __name__ == "__main__":
    main(sys.argv[1:])
