# SPDX-License-Identifier: Apache-2.0
"""Job list of `make crossings`, and doc/crossings.md from the runs it leaves."""

import csv
import os
import re
import sys
import tomllib

CONFIG = "crossings/crossings.toml"
RUNS = "build/crossings"
PAGE = "doc/crossings.md"

# Blocks and the testbenches that stand for them, in the order of the page
BLOCKS = [
    ("op1 and op2", ["vcell", "loops", "op1_icmr"]),
    ("bias and steer", ["steer_op"]),
    ("cco", ["core"]),
    ("lvlshift and seq", ["pd", "shift_seq"]),
    ("Core in the whole analog chain", ["transfer"]),
]

# Longest first, so that two at a time finish close together
COST = {"transfer": 0, "vcell": 1, "core": 2, "loops": 3}

ROW = re.compile(r"^row (\S+), ([^:]+): (.*)$")
FIGURE = re.compile(r"^(\w+)=(\S+)$")


class ReportError(Exception):
    """A configuration or run folder that the page can't be written from."""


def load(path=CONFIG):
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    benches = [bench["name"] for bench in config.get("bench", [])]
    corners = config.get("corner", [])
    if not benches or not corners:
        raise ReportError(f"{path} has no bench or no corner")
    known = {bench for _, names in BLOCKS for bench in names}
    stray = [bench for bench in benches if bench not in known]
    if stray:
        raise ReportError(f"{path}: testbenches with no block on the page: {', '.join(stray)}")
    return config


def jobs(config):
    """(corner, bench) of every run, longest testbenches first."""
    benches = sorted((bench["name"] for bench in config["bench"]), key=lambda name: COST.get(name, len(COST)))
    return [(corner["name"], bench) for bench in benches for corner in config["corner"]]


def read_log(path):
    """Row verdicts, printed figures and error lines of one `signoff sim` log."""
    rows, figures, errors = {}, {}, []
    with open(path) as handle:
        for line in handle:
            line = line.rstrip("\n")
            match = ROW.match(line)
            if match:
                rows[match[1]] = (match[2], re.sub(r"; see \S+$", "", match[3]))
                continue
            head, _, rest = line.partition(": ")
            parts = [part.strip() for part in rest.split(", ")] if rest else []
            pairs = [FIGURE.match(part) for part in parts]
            if len(head.split()) == 2 and parts and all(pairs):
                figures.update((pair[1], pair[2]) for pair in pairs)
            elif "error" in line.lower() or "exited" in line or "time-out" in line or "timed out" in line:
                errors.append(line)
    return rows, figures, errors


def read_values(path):
    """{row: (value, unit, netlist)} from a run's spec/values.csv."""
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "value", "unit", "netlist"} - set(reader.fieldnames or [])
        if missing:
            raise ReportError(f"{path}: no column {', '.join(sorted(missing))}")
        return {line["row"]: (line["value"], line["unit"], line["netlist"]) for line in reader}


def read_status(path):
    """(exit code, seconds) written by the make target beside each log."""
    with open(path) as handle:
        fields = handle.read().split()
    if len(fields) != 2:
        raise ReportError(f"{path}: expected an exit code and a time")
    return int(fields[0]), int(fields[1])


def transient_starts(path):
    """Operating points that ngspice reached only through its transient fallback."""
    if not os.path.isfile(path):
        return 0
    with open(path, errors="replace") as handle:
        return sum("Transient op started" in line for line in handle)


def limit(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return ", ".join(parts) or "reported"


def run_result(root, corner, bench, specs):
    """One table row for a run (crossing, testbench, figures, result, run time) and its misses."""
    log = os.path.join(root, corner, f"{bench}.log")
    status = os.path.join(root, corner, f"{bench}.status")
    values = os.path.join(root, corner, bench, "spec", "values.csv")
    mine = [spec for spec in specs if spec["figure"].split(".")[0] == bench]
    if not mine:
        raise ReportError(f"bench {bench} has no row in the configuration")
    if not os.path.isfile(log) or not os.path.isfile(status):
        return [corner, bench, "", "not run", ""], [f"{corner}, {bench}: not run"]

    code, seconds = read_status(status)
    rows, figures, errors = read_log(log)
    found = read_values(values) if os.path.isfile(values) else {}
    units = {spec["figure"].split(".")[1]: spec.get("unit", "") for spec in mine}
    shown = ", ".join(f"{name} {value}" + (f" {units[name]}" if units.get(name) else "")
                      for name, value in figures.items())

    results, misses = [], []
    for spec in mine:
        name = spec["name"]
        if name not in rows:
            reason = errors[-1] if errors else f"signoff sim exited with {code} and judged no row"
            results.append(f"{name} not judged: {reason}")
            continue
        verdict, detail = rows[name]
        if verdict.startswith("met"):
            continue
        if verdict.startswith("missed"):
            results.append(f"{name} missed: {detail}")
        else:
            results.append(f"{name} {verdict}: {detail}")
    result = "; ".join(results) if results else "pass"
    fallbacks = transient_starts(os.path.join(root, corner, bench, "spec", bench, corner, "run.log"))
    if fallbacks:
        result += f" ({fallbacks} operating points from ngspice's transient fallback)"
    misses += [f"{corner}, {bench}: {line}" for line in results]
    return [corner, bench, shown, result, f"{seconds} s"], misses


def markdown(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cell.replace("|", "/") for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def netlists(root, corners, benches):
    """Netlist kinds that the runs of these testbenches report in values.csv."""
    kinds = set()
    for corner in corners:
        for bench in benches:
            values = os.path.join(root, corner, bench, "spec", "values.csv")
            if os.path.isfile(values):
                kinds.update(netlist for _, _, netlist in read_values(values).values())
    return kinds


def page(config, root, command):
    corners = [corner["name"] for corner in config["corner"]]
    benches = [bench["name"] for bench in config["bench"]]
    specs = config.get("spec", [])
    text = [f"Generated by `{command}` (crossings/report.py) from the runs in {root}; do not edit.", ""]
    text += ["# Crossings of the specification's ranges", ""]
    text += ["Each block's shortest testbench is run once at the crossings that the specification's "
             "supply, temperature and passive ranges allow, outside CI. The locked corners tt, ss and ff "
             "move every range together, and these runs take them apart: slow and cold with both supplies "
             "high, fast and hot with both supplies low, the two supplies at opposite ends, and the "
             "transistors against the passives. The rows are the project's own and live in "
             "crossings/crossings.toml. Every figure is from `signoff sim` on that configuration.", ""]
    text += ["A result that counts operating points from ngspice's transient fallback passed or failed on "
             "states that need not be DC solutions (Newton, gmin and source stepping all failed there), so "
             "its figures can't be taken as they stand.", ""]

    conditions = []
    for corner in config["corner"]:
        passives = corner.get("res", "typical")
        conditions.append([corner["name"], corner["process"], f"{corner['vdd']:.2f}",
                           f"{corner['params']['avdd']:.2f}", f"{corner['temp']:g}", passives])
    text += ["## Crossings", "", markdown(["Crossing", "Process", "DVDD (V)", "AVDD (V)", "Temp (C)", "Res, cap"],
                                          conditions), ""]

    drawn = [cell for cell in config.get("cell", []) if cell.get("name") == "cco" and cell.get("layout")]
    kinds = netlists(root, corners, [name for name in ("core", "transfer") if name in benches])
    if drawn and kinds and kinds != {"schematic"}:
        text += [f"The core and transfer runs simulate the netlist that signoff extracts from the drawn "
                 f"layout of cco ({drawn[0]['layout']}), which values.csv names "
                 f"{', '.join(sorted(kinds))}. Every other block is simulated from its schematic.", ""]
    else:
        text += ["Every block is simulated from its schematic, the core included, because no extracted "
                 "layout of cco was in the configuration when these runs were made.", ""]

    every_miss, on_fallback = [], []
    for block, names in BLOCKS:
        present = [name for name in names if name in benches]
        if not present:
            continue
        limits = [[spec["name"], spec["figure"], limit(spec) + (f" {spec['unit']}" if spec.get("unit") else ""),
                   spec.get("about", "")]
                  for spec in specs if spec["figure"].split(".")[0] in present]
        runs = []
        for name in present:
            for corner in corners:
                row, misses = run_result(root, corner, name, specs)
                runs.append(row)
                every_miss += misses
                if row[3].startswith("pass (") and "transient fallback" in row[3]:
                    on_fallback.append(f"{corner}, {name}: {row[3]}")
        text += [f"## {block}", "", markdown(["Row", "Figure", "Limit", "Meaning"], limits), "",
                 markdown(["Crossing", "Testbench", "Figures", "Result", "Run time"], runs), ""]

    text += ["## Misses and runs that did not finish", ""]
    text += [f"- {line}" for line in every_miss] if every_miss else ["None."]
    if on_fallback:
        text += ["", "These passes rest in part on operating points from the transient fallback:", ""]
        text += [f"- {line}" for line in on_fallback]
    return "\n".join(text) + "\n"


def main(argv):
    try:
        config = load()
        if argv[1:] == ["--jobs"]:
            for corner, bench in jobs(config):
                print(corner, bench)
            return 0
        if argv[1:]:
            raise SystemExit("usage: python3 crossings/report.py [--jobs]")
        with open(PAGE, "w") as handle:
            handle.write(page(config, RUNS, "make crossings"))
    except (ReportError, OSError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
