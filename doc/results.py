# SPDX-License-Identifier: Apache-2.0
"""Results table of a signoff run, written from its spec/values.csv files.

    python3 doc/results.py --run "LABEL" signoff/chan.toml=VALUES.csv [signoff/cco.toml=VALUES.csv ...]
    python3 doc/results.py --run "LABEL" --datasheet doc/datasheet.md signoff/chan.toml=VALUES.csv ...

prints Markdown; doc/results.md is this output for a named CI run. With
--datasheet the results table replaces the one between the datasheet's
markers instead.
"""

import argparse
import csv
import math
import os
import sys
import tomllib

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CORNERS = ["tt", "ss", "ff"]
NETLISTS = {"layout": "extracted"}

# Figures that come from no netlist of signoff's, by the bench that prints them
SOURCES = {"model": "model", "logic": "RTL (Icarus)", "flow": "stock flow"}

# Start conditions that a row's figure depends on
CONDITIONS = {
    "wake": "wake is the worst of four runs at each corner: +1.2 and -1.2 uA, each from the operating point "
            "that power-down leaves (CE and WE clamped to VSS) and from every electrode and Cdl set to 0 V.",
}


def specs(config):
    """[[spec]] entries of a configuration and of every file it includes, by row name."""
    with open(os.path.join(ROOT, config), "rb") as handle:
        data = tomllib.load(handle)
    rows = {}
    includes = data.get("include", [])
    for path in [includes] if isinstance(includes, str) else includes:
        rows.update(specs(path))
    for entry in data.get("spec", []):
        rows[entry["name"]] = entry
    return rows


def drawn_cells(config):
    """Cells that a configuration simulates from their layout."""
    with open(os.path.join(ROOT, config), "rb") as handle:
        data = tomllib.load(handle)
    return [cell["name"] for cell in data.get("cell", []) if cell.get("layout")]


def netlist_note(pairs):
    """How the netlists of each configuration are made, since signoff labels a mixed run schematic, and
    the start conditions of its rows."""
    lines = []
    for config, _ in pairs:
        name = os.path.splitext(os.path.basename(config))[0]
        drawn = drawn_cells(config)
        if drawn:
            lines.append(f"In {name}, {', '.join(drawn)} is simulated as extracted from its layout (Magic, "
                         "capacitance only) and every other block from its schematic; signoff labels such a "
                         "mixed run schematic.")
    for config, _ in pairs:
        lines.extend(text for row, text in CONDITIONS.items() if row in specs(config))
    return " ".join(lines)


def values(path):
    """row -> where -> (value, unit, netlist) from a values.csv."""
    if not os.path.isfile(path):
        raise SystemExit(f"results: no file {path}")
    table = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit", "netlist"} <= set(reader.fieldnames):
            raise SystemExit(f"results: {path} has no row,where,value,unit,netlist header")
        for line in reader:
            try:
                value = float(line["value"])
            except ValueError:
                raise SystemExit(f"results: {path}: value {line['value']!r} of {line['row']} is not a number") from None
            table.setdefault(line["row"], {})[line["where"]] = (value, line["unit"], line["netlist"])
    return table


def limit(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    text = " and ".join(parts) or "reported"
    if spec.get("samples"):
        text += f" over {spec['samples']} samples" + (f" ({spec['statistic']})" if "statistic" in spec else "")
    return text


def holds(spec, value):
    if not math.isfinite(value):
        return False
    return spec.get("min", -math.inf) <= value <= spec.get("max", math.inf)


def status(spec, measured):
    if not measured:
        return "no figure"
    if "min" not in spec and "max" not in spec:
        return "reported"
    met = all(holds(spec, value) for value, _, _ in measured.values())
    if spec.get("stretch"):
        return "stretch met" if met else "stretch missed"
    return "met" if met else "not met"


def pending(path=os.path.join(ROOT, "signoff", "pending")):
    """Keys of the pending list."""
    if not os.path.isfile(path):
        raise SystemExit(f"results: no pending list {path}")
    with open(path) as handle:
        return {line.split()[0] for line in handle if line.strip() and not line.startswith("#")}


def table(pairs):
    open_items = pending()
    lines = ["| Configuration | Row | Limit | Unit | " + " | ".join(CORNERS) + " | Other | Source | Status |",
             "|---|---|---|---|" + "---|" * len(CORNERS) + "---|---|---|"]
    for config, path in pairs:
        rows = specs(config)
        measured = values(path)
        unknown = sorted(set(measured) - set(rows))
        if unknown:
            raise SystemExit(f"results: {path} has rows that {config} does not define: {', '.join(unknown)}")
        name = os.path.splitext(os.path.basename(config))[0]
        for row, spec in rows.items():
            found = measured.get(row, {})
            unit = next(iter(found.values()))[1] if found else spec.get("unit", "")
            cells = [f"{found[c][0]:.4g}" if c in found else "" for c in CORNERS]
            other = ", ".join(f"{where} {value:.4g}" for where, (value, _, _) in found.items() if where not in CORNERS)
            bench = spec["figure"].split(".")[0]
            if bench in SOURCES and found:
                netlists = SOURCES[bench]
            else:
                netlists = ", ".join(sorted({NETLISTS.get(netlist, netlist) for _, _, netlist in found.values()})) or "none"
            verdict = status(spec, found)
            if f"{name}:spec:{row}" in open_items:
                verdict += ", pending"
            lines.append(f"| {name} | {row} | {limit(spec)} | {unit} | " + " | ".join(cells)
                         + f" | {other} | {netlists} | {verdict} |")
    return "\n".join(lines)


def run_times(pairs):
    """Wall time of each bench run, from its run folder: the deck or the command's header is written first,
    the last log last."""
    lines = ["| Configuration | Testbench | " + " | ".join(CORNERS) + " | Mismatch samples (longest) |",
             "|---|---|" + "---|" * len(CORNERS) + "---|"]
    for config, path in pairs:
        folder = os.path.dirname(path)
        name = os.path.splitext(os.path.basename(config))[0]
        for bench in sorted(os.listdir(folder)):
            bench_folder = os.path.join(folder, bench)
            if not os.path.isdir(bench_folder):
                continue
            seconds = {}
            for run in sorted(os.listdir(bench_folder)):
                run_folder = os.path.join(bench_folder, run)
                first = [os.path.join(run_folder, name) for name in ("run.sp", "header.spice")]
                first = [path for path in first if os.path.isfile(path)]
                if not first:
                    continue
                last = max(os.path.getmtime(os.path.join(run_folder, entry)) for entry in os.listdir(run_folder))
                seconds[run] = last - os.path.getmtime(first[0])
            cells = [f"{seconds[c]:.0f} s" if c in seconds else "" for c in CORNERS]
            samples = [value for run, value in seconds.items() if run not in CORNERS]
            longest = f"{max(samples):.0f} s ({len(samples)} runs)" if samples else ""
            lines.append(f"| {name} | {bench} | " + " | ".join(cells) + f" | {longest} |")
    return "\n".join(lines)


BEGIN = "<!-- results table: generated by doc/results.py from signoff's spec/values.csv -->"
END = "<!-- end of the generated results table -->"


def insert(path, text):
    """Replace what lies between the two markers of a Markdown file by text."""
    with open(path) as handle:
        page = handle.read()
    if page.count(BEGIN) != 1 or page.count(END) != 1 or page.index(BEGIN) > page.index(END):
        raise SystemExit(f"results: {path} needs one pair of results markers")
    head, rest = page.split(BEGIN)
    _, tail = rest.split(END)
    with open(path, "w") as handle:
        handle.write(f"{head}{BEGIN}\n{text}\n{END}{tail}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", required=True, help="the run that made the figures")
    parser.add_argument("--datasheet", help="a Markdown file whose marked results table is rewritten")
    parser.add_argument("pairs", nargs="+", metavar="CONFIG=VALUES")
    args = parser.parse_args(argv)
    pairs = []
    for pair in args.pairs:
        if "=" not in pair:
            raise SystemExit(f"results: {pair} is not CONFIG=VALUES")
        pairs.append(tuple(pair.split("=", 1)))
    if args.datasheet:
        insert(args.datasheet, f"Figures of {args.run}. {netlist_note(pairs)}\n\n{table(pairs)}")
        return 0
    print("<!-- Generated by doc/results.py from signoff's spec/values.csv; do not edit. -->")
    print()
    print(f"Figures of {args.run}.", netlist_note(pairs))
    print()
    print(table(pairs))
    print()
    print("Wall time of each testbench run, single thread:")
    print()
    print(run_times(pairs))
    return 0


if __name__ == "__main__":
    sys.exit(main())
