# SPDX-License-Identifier: Apache-2.0
"""Writes the mismatch table (doc/mismatch.md) from the results of mismatch/study.py.

    python3 -m mismatch.table "NAME OF THE RUN=RESULTS.json" [...] > doc/mismatch.md

Each run gets its own section, in the order given.
"""

import argparse
import json
import sys

import numpy as np

from mismatch import study

BENCHES = {
    "core": "ring pair alone on bench currents (mismatch/core_sweep.sp)",
    "steer": "operating points of the whole channel through the nominal ring curve (mismatch/steer_dc.sp)",
    "transfer": "the transfer testbench (bench/transfer.sp)",
}


def group_rows(results, kind):
    """Per group: (name, what, seeds, INL max and mean, offset sigma, span mean and sigma)."""
    rows = []
    for group, (cell, _, what) in study.GROUPS.items():
        runs = [r for r in results["runs"].values() if r["group"] == group and r["kind"] == kind]
        if not runs:
            continue
        inl = np.array([r["inl_pct"] for r in runs])
        offset = np.array([r["offset_na"] for r in runs])
        span = np.array([r["span_mhz"] for r in runs])
        rows.append((group, what, len(runs), inl.max(), inl.mean(), offset.std(), span.mean(), span.std()))
    return rows


def section(out, run, results):
    out.write(f"## {run}\n\n")
    for kind in ("core", "steer"):
        rows = group_rows(results, kind)
        if not rows:
            continue
        out.write(f"{BENCHES[kind][0].upper() + BENCHES[kind][1:]}.")
        base = results["runs"].get(f"nominal/{kind}")
        if base:
            out.write(f" Nominal: span {base['span_mhz']:.3f} MHz, INL {base['inl_pct']:.3f}%, "
                      f"offset {base['offset_na']:.1f} nA.")
        out.write("\n\n| Group | Devices | Seeds | INL max (%) | INL mean (%) | Offset sigma (nA) "
                  "| Span mean (MHz) | Span sigma (MHz) |\n|---|---|---|---|---|---|---|---|\n")
        for group, what, seeds, inl_max, inl_mean, offset_sigma, span_mean, span_sigma in rows:
            out.write(f"| {group} | {what} | {seeds} | {inl_max:.3f} | {inl_mean:.3f} | {offset_sigma:.1f} "
                      f"| {span_mean:.3f} | {span_sigma:.3f} |\n")
        out.write("\n")

    checks = sorted((name, r) for name, r in results["runs"].items() if r["kind"] == "transfer")
    if checks:
        out.write("The same draws through the transfer testbench (schematic core), as the short "
                  "testbench's figure and then transfer's:\n\n")
        out.write("| Group | Seed | INL (%) | Offset (nA) | Span (MHz) |\n|---|---|---|---|---|\n")
        for name, run in checks:
            short = results["runs"].get(f"{run['group']}/seed{run['seed']}")
            if not short:
                continue
            out.write(f"| {run['group']} | {run['seed']} | {short['inl_pct']:.3f} / {run['inl_pct']:.3f} "
                      f"| {short['offset_na']:.1f} / {run['offset_na']:.1f} "
                      f"| {short['span_mhz']:.3f} / {run['span_mhz']:.3f} |\n")
        out.write("\n")

    if results.get("failed"):
        out.write("Runs without a figure:\n\n")
        for line in results["failed"]:
            out.write(f"- {line}\n")
        out.write("\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="+", help="NAME=RESULTS.json, the run as the table names it")
    args = parser.parse_args()
    sets = []
    for item in args.runs:
        run, _, path = item.rpartition("=")
        if not run or not path:
            parser.error(f"{item}: NAME=RESULTS.json expected")
        with open(path) as handle:
            sets.append((run, json.load(handle)))

    out = sys.stdout
    out.write("<!-- Written by mismatch/table.py from the results of mismatch/study.py; do not edit. -->\n")
    out.write("# Mismatch by device group\n\n")
    out.write("Schematic figures at tt. Each group's devices draw their own threshold mismatch over the "
              "same 8 fixed seeds while every other device stays nominal. INL and offset are the transfer "
              "testbench's figures (end-point fit over +-1.2 uA, offset referred to the input), and the "
              "sigma is taken over the 8 seeds. The ring groups run on the ring pair alone, the steer "
              "groups as operating points of the whole channel whose ring currents go through the "
              "nominal ring curve; two seeds of each also run the whole transfer testbench.\n\n")
    for run, results in sets:
        section(out, run, results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
