# SPDX-License-Identifier: Apache-2.0
"""Mismatch of one device group at a time, over fixed seeds, at the typical corner.

Every device of the group under test gets the renamed model of mismatch/models.py
with its own threshold draw, and every other device stays nominal. A draw is
keyed by the seed and by the device's path in the channel (cco.XP.XNd,
steer.XMs1), so a device draws the same step in every testbench and in every
group that holds it.

The ring groups run on the ring pair alone (mismatch/core_sweep.sp, bench
currents at the transfer's nine points). The steer groups run as operating
points of the whole channel (mismatch/steer_dc.sp), whose ring input currents
are turned into frequencies through the nominal ring curve. Two seeds of each
kind also run the whole transfer testbench, to show that the short testbench
gives the same figures.

    python3 -m mismatch.study [--jobs 8] [--out build/mismatch] [--only GROUP ...]
"""

import argparse
import concurrent.futures
import json
import os
import re
import subprocess
import sys
import time
import zlib

import numpy as np

from measure import rings, transfer, waves
from mismatch import models

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SEEDS = range(1, 9)
VALIDATION_SEEDS = (1, 2)

# tt header, as the kit's combined library is set up for a nominal run
CORNER = {"process": "tt", "temp": 27, "vdd": 1.8, "avdd": 3.3}
KIT = "$PDK_ROOT/sky130A/libs.tech/combined"
HEADER = """* tt, 1.8 V, 27 C, mismatch off but for the devices drawn by mismatch/study.py
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {kit}/continuous/parameters_fet_tt.spice
.include {kit}/continuous/parameters_res_nom.spice
.include {kit}/continuous/parameters_cap_nom.spice
.include {kit}/continuous/models_global.spice
.include {kit}/continuous/models_fet.spice
.include {kit}/continuous/models_bjt.spice
.include {kit}/continuous/models_diodes.spice
.include {kit}/continuous/models_resistors.spice
.include {kit}/continuous/models_capacitors.spice
.include {kit}/corners/tt.spice
.include {kit}/corners/tt/specialized_cells.spice
.include {kit}/rescap/res_typical__cap_typical.spice
.include {kit}/rescap/res_typical__cap_typical__lin.spice
.include {models}
.temp {temp}
.param vdd={vdd}
.param avdd={avdd}
"""

CELL_FILES = ("op1", "op2", "bias", "steer", "ring", "cco", "lvlshift", "seq", "afe")


# ---------------------------------------------------------------------------
# Device groups, chosen by what a device connects to rather than by its name

def is_nmos(device):
    return "nfet" in device["model"]


def is_pmos(device):
    return "pfet" in device["model"]


def ring_diode(device):
    return is_nmos(device) and device["g"] == "ICTRL" and device["d"] == "ICTRL"


# the bias branch may be a stack of fingers with its own inner node
BIAS_NETS = ("VP", "NSTACK", "PSTACK")


def ring_bias_branch(device):
    on_branch = device["d"] in BIAS_NETS or device["s"] in BIAS_NETS
    return on_branch and ((is_nmos(device) and device["g"] == "VN") or (is_pmos(device) and device["g"] == "VP"))


def ring_starving_n(device):
    return is_nmos(device) and device["g"] == "VN" and not ring_bias_branch(device)


def ring_starving_p(device):
    return is_pmos(device) and device["g"] == "VP" and not ring_bias_branch(device)


def ring_delay(device):
    return bool(re.fullmatch(r"Y\d", device["g"]) and re.fullmatch(r"Y\d", device["d"]))


def steer_ms(device):
    return is_nmos(device) and device["g"] in ("G", "VCASS")


def steer_pmos_ref(device):
    # EI_ref, the fixed 2k EI_ref source and the reference branch, with their cascodes
    return is_pmos(device) and (device["g"] == "VPB" or device["d"] in ("SR", "SF", "MB")
                                or device["s"] in ("SR", "SF", "MB"))


def steer_pmos_npath(device):
    return is_pmos(device) and (device["g"] == "VPN" or device["s"] in ("SN", "SO"))


def steer_pmos(device):
    return steer_pmos_ref(device) or steer_pmos_npath(device)


GROUPS = {
    "ring_diodes": ("ring", ring_diode, "the rings' input diodes"),
    "ring_bias": ("ring", ring_bias_branch, "the PMOS bias branches (XNb, XPb)"),
    "ring_starving": ("ring", lambda d: ring_starving_n(d) or ring_starving_p(d),
                      "the NMOS and PMOS starving units"),
    "ring_delay": ("ring", ring_delay, "the delay devices"),
    "ring_all": ("ring", lambda d: is_nmos(d) or is_pmos(d), "every FET of the ring pair"),
    "steer_ms": ("steer", steer_ms, "steer's Ms family with its cascodes"),
    "steer_pmos": ("steer", steer_pmos, "steer's PMOS mirrors with their cascodes"),
    "steer_pmos_ref": ("steer", steer_pmos_ref, "EI_ref, the fixed 2k source and the reference branch"),
    "steer_pmos_npath": ("steer", steer_pmos_npath, "the N path's PMOS mirror"),
    "steer_all": ("steer", lambda d: is_nmos(d) or is_pmos(d), "every FET of steer"),
}


# ---------------------------------------------------------------------------
# Netlists

IP = os.path.join(ROOT, "ip")


def read_cell(name):
    with open(os.path.join(IP, name + ".spice")) as handle:
        return handle.read()


def parse_device(line):
    """Name, pins and model of a four-pin FET instance line, or None."""
    body = line.split("$", 1)[0].split()
    if len(body) < 6 or not body[0].upper().startswith("X") or body[5] not in models.DEVICES:
        return None
    return {"name": body[0], "d": body[1], "g": body[2], "s": body[3], "b": body[4],
            "model": body[5], "rest": body[6:]}


def draw(seed, path):
    """A threshold draw in sigma units, fixed by the seed and the device's path."""
    return float(np.random.default_rng([seed, zlib.crc32(path.encode())]).standard_normal())


def with_draws(text, prefix, chosen, seed, drawn):
    """The cell text with every chosen device on the renamed model and its own draw."""
    lines = []
    for line in text.splitlines():
        device = parse_device(line)
        if device and chosen(device):
            path = f"{prefix}.{device['name']}"
            z = draw(seed, path)
            drawn[path] = z
            line = " ".join([device["name"], device["d"], device["g"], device["s"], device["b"],
                             device["model"] + models.SUFFIX] + device["rest"] + [f"mm_z={z:.6f}"])
        lines.append(line)
    return "\n".join(lines)


def strip_includes(text):
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include"))


def cells(group, seed):
    """Every cell of the channel, with the group drawn; returns (text, draws)."""
    kind, chosen, _ = GROUPS[group] if group else (None, None, None)
    drawn = {}
    texts = {name: strip_includes(read_cell(name)) for name in CELL_FILES}

    # one ring subcircuit per ring, so that each draws its own devices
    ring = texts.pop("ring")
    for side in ("P", "N"):
        copy = ring.replace(".subckt ring ", f".subckt ring_{side} ").replace(".ends ring", f".ends ring_{side}")
        if kind == "ring":
            copy = with_draws(copy, f"cco.X{side}", chosen, seed, drawn)
        texts["ring_" + side] = copy

    # cco with a 0 V source in each input, to read the ring currents
    texts["cco"] = """.subckt cco IP IN EN RDY CKP CKN DVDD VSS
Vip IP ip_ring 0
Vin IN in_ring 0
XP ip_ring EN RDY CKP DVDD VSS ring_P
XN in_ring EN RDY CKN DVDD VSS ring_N
.ends cco"""
    if kind == "steer":
        texts["steer"] = with_draws(texts["steer"], "steer", chosen, seed, drawn)
    order = ["ring_P", "ring_N", "cco", "op1", "op2", "bias", "steer", "lvlshift", "seq", "afe"]
    return "\n\n".join(texts[name] for name in order) + "\n", drawn


def deck(bench_path, folder, group, seed, foreach=None):
    """Write run.sp in folder: the header, the cells and the testbench's body."""
    os.makedirs(folder, exist_ok=True)
    text, drawn = cells(group, seed)
    with open(os.path.join(folder, "cells.spice"), "w") as handle:
        handle.write(text)
    with open(bench_path) as handle:
        lines = handle.read().splitlines()
    title, body = lines[0], []
    for line in lines[1:]:
        if line.lower().startswith(".include ip/"):
            continue
        line = re.sub(r"^\.include bench/", f".include {ROOT}/bench/", line, flags=re.I)
        if foreach and line.startswith("foreach current "):
            line = "foreach current " + " ".join(foreach)
        body.append(line)
    header = HEADER.format(kit=os.path.expandvars(KIT), models=os.path.abspath(os.path.join(folder, "..", "..", "models.spice")),
                           **CORNER)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write("\n".join([title, header, ".include cells.spice"] + body) + "\n")
    with open(os.path.join(folder, "draws.json"), "w") as handle:
        json.dump(drawn, handle, indent=1)


def simulate(folder):
    start = time.time()
    with open(os.path.join(folder, "run.log"), "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    return status, time.time() - start


# ---------------------------------------------------------------------------
# Figures

TRANSFER_POINTS = [-1.2e-6, -0.9e-6, -0.6e-6, -0.3e-6, 0.0, 0.3e-6, 0.6e-6, 0.9e-6, 1.2e-6]
CURVE_POINTS = [x * 1e-7 for x in range(-14, 15, 2)]     # ring currents 0.1 to 1.5 uA
IREF, K = 1.6e-6, 0.5


def core_points(folder, currents):
    points = []
    for n, current in enumerate(currents):
        data = waves.read(os.path.join(folder, f"point{n}.txt"))
        high, low = rings.pair_frequencies(data, folder)
        points.append((current, high, low))
    return points


def ring_curve(points):
    """The nominal ring's frequency against its input current, from both rings of the curve run."""
    current = [K * (IREF + icell) for icell, _, _ in points] + [K * (IREF - icell) for icell, _, _ in points]
    frequency = [high for _, high, _ in points] + [low for _, _, low in points]
    order = np.argsort(current)
    current, frequency = np.array(current)[order], np.array(frequency)[order]
    scale = 1e-6
    fit = np.polyfit(current / scale, frequency, 5)
    residual = np.max(np.abs(np.polyval(fit, current / scale) - frequency) / frequency)
    return (lambda i: np.polyval(fit, np.asarray(i) / scale)), float(residual), (current.min(), current.max())


def steer_points(folder, curve):
    text = open(os.path.join(folder, "run.log")).read()
    rows = re.findall(r"point (\d+): icell (\S+) ip (\S+) in (\S+) we_err (\S+) hold (\S+)", text)
    if len(rows) != len(TRANSFER_POINTS):
        raise waves.MeasureError(f"{folder}: {len(rows)} operating points of {len(TRANSFER_POINTS)}")
    points, currents = [], []
    for _, icell, ip, in_, we_err, hold in rows:
        if abs(float(we_err)) > transfer.LOOP_ERROR or abs(float(hold)) > transfer.HOLD_MOST:
            raise waves.MeasureError(f"{folder}: not the awake channel (WE off by {float(we_err):.3g} V, "
                                     f"hold {float(hold):.3g} A)")
        # each 0 V source carries its ring current from its positive node, the cco pin
        ring_p, ring_n = float(ip), float(in_)
        points.append((float(icell), float(curve(ring_p)), float(curve(ring_n))))
        currents.append((ring_p, ring_n))
    return points, currents


def main():
    global IP
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "mismatch"))
    parser.add_argument("--only", nargs="*", default=None)
    parser.add_argument("--no-validation", action="store_true")
    parser.add_argument("--ip", default=IP, help="folder of the cells, for a trial resize")
    parser.add_argument("--curve", default=None, help="the folder of an earlier nominal ring curve run")
    args = parser.parse_args()
    IP = os.path.abspath(args.ip)
    out = os.path.abspath(args.out)
    os.makedirs(out, exist_ok=True)
    models.write(os.path.join(out, "models.spice"))

    groups = args.only or list(GROUPS)
    core = os.path.join(ROOT, "mismatch", "core_sweep.sp")
    steer = os.path.join(ROOT, "mismatch", "steer_dc.sp")
    whole = os.path.join(ROOT, "bench", "transfer.sp")
    runs = []      # (name, folder, kind, group, seed)

    # nominal runs: the ring curve, the nominal core and steer points
    nominal = os.path.join(out, "nominal")
    curve_folder = os.path.abspath(args.curve) if args.curve else os.path.join(nominal, "curve")
    if not args.curve:
        deck(core, curve_folder, None, 0, foreach=[f"{x * 1e6:.1f}u" for x in CURVE_POINTS])
        runs.append(("nominal/curve", curve_folder, "curve", None, 0))
    kinds = {GROUPS[group][0] for group in groups}
    if "ring" in kinds:
        deck(core, os.path.join(nominal, "core"), None, 0)
        runs.append(("nominal/core", os.path.join(nominal, "core"), "core", None, 0))
    if "steer" in kinds:
        deck(steer, os.path.join(nominal, "steer"), None, 0)
        runs.append(("nominal/steer", os.path.join(nominal, "steer"), "steer", None, 0))

    for group in groups:
        kind = GROUPS[group][0]
        for seed in SEEDS:
            folder = os.path.join(out, group, f"seed{seed}")
            deck(core if kind == "ring" else steer, folder, group, seed)
            runs.append((f"{group}/seed{seed}", folder, "core" if kind == "ring" else "steer", group, seed))
        if not args.no_validation and group in ("ring_all", "steer_all"):
            for seed in VALIDATION_SEEDS:
                folder = os.path.join(out, group, f"transfer_seed{seed}")
                deck(whole, folder, group, seed)
                runs.append((f"{group}/transfer_seed{seed}", folder, "transfer", group, seed))

    # the short steer points first, then the longest runs, so none ends the study alone
    weight = {"steer": 0, "transfer": 1, "curve": 2, "core": 3}
    runs.sort(key=lambda run: weight[run[2]])
    status = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(simulate, run[1]): run for run in runs}
        for future in concurrent.futures.as_completed(futures):
            run = futures[future]
            code, seconds = future.result()
            status[run[0]] = (code, seconds)
            print(f"{run[0]}: exit {code} in {seconds:.0f} s", flush=True)

    results = {"corner": "tt", "runs": {}, "failed": []}
    curve = None
    try:
        curve_points = core_points(curve_folder, CURVE_POINTS)
        curve, residual, reach = ring_curve(curve_points)
        results["curve"] = {"residual": residual, "from": reach[0], "to": reach[1],
                            "points": curve_points}
    except (waves.MeasureError, OSError) as error:
        results["failed"].append(f"nominal/curve: {error}")

    for name, folder, kind, group, seed in runs:
        if kind == "curve":
            continue
        code, seconds = status[name]
        try:
            if code != 0:
                raise waves.MeasureError(f"ngspice exit {code}")
            if kind == "core":
                figures = transfer.figures(core_points(folder, TRANSFER_POINTS))
            elif kind == "steer":
                if curve is None:
                    raise waves.MeasureError("no ring curve")
                points, currents = steer_points(folder, curve)
                figures = transfer.figures(points)
                figures["ring_currents"] = currents
            else:
                figures = transfer.figures([transfer.point(path) for path in transfer.point_files(folder)])
        except (waves.MeasureError, OSError, ValueError) as error:
            results["failed"].append(f"{name}: {error}")
            continue
        figures.update({"kind": kind, "group": group, "seed": seed, "seconds": seconds})
        results["runs"][name] = figures

    with open(os.path.join(out, "results.json"), "w") as handle:
        json.dump(results, handle, indent=1)
    for line in results["failed"]:
        print("failed:", line)
    return 1 if results["failed"] else 0


if __name__ == "__main__":
    sys.exit(main())
