# SPDX-License-Identifier: Apache-2.0
"""ngspice runs of a command bench in its run folder, a few at a time."""

import os
import re
import subprocess
import sys
import time

from measure import waves

SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
"""

MAX_JOBS = 2


class Job:
    """One ngspice run of NAME.sp in the run folder, with its log and CPU time."""

    def __init__(self, name, folder):
        self.name = name
        self.folder = folder
        self.process = None
        self.cpu = 0.0
        self.wall = 0.0

    def start(self):
        self.log = open(os.path.join(self.folder, f"{self.name}.log"), "w")
        self.begin = time.monotonic()
        self.process = subprocess.Popen(["ngspice", "-b", f"{self.name}.sp"], cwd=self.folder,
                                        stdout=self.log, stderr=subprocess.STDOUT)


def command_environment(tag):
    """($SIGNOFF_DIR, $SIGNOFF_HEADER, $SIGNOFF_NETLIST) of a command bench, or None with the reason printed."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    values = tuple(os.environ.get(name) for name in names)
    if not all(values):
        print(f"{tag}: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return None
    return values


def write_spiceinit(folder):
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)


def run_jobs(jobs, log, at_once=MAX_JOBS):
    """Run ngspice on every job, at_once at a time; raise if any fails."""
    waiting = list(jobs)
    running = {}
    failed = []
    while waiting or running:
        while waiting and len(running) < at_once:
            job = waiting.pop(0)
            job.start()
            running[job.process.pid] = job
        pid, status, usage = os.wait4(-1, 0)
        job = running.pop(pid, None)
        if job is None:
            continue
        job.log.close()
        job.wall = time.monotonic() - job.begin
        job.cpu = usage.ru_utime + usage.ru_stime
        code = os.waitstatus_to_exitcode(status)
        job.process.returncode = code
        log(f"ngspice {job.name}: exit {code}, {job.cpu:.1f} CPU-s, {job.wall:.1f} s")
        if code != 0 or simulation_error(os.path.join(job.folder, f"{job.name}.log")):
            failed.append(job.name)
    if failed:
        raise waves.MeasureError(f"ngspice failed on {', '.join(failed)} (see their logs)")


def simulation_error(path):
    with open(path) as handle:
        text = handle.read()
    return re.search(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", text,
                     re.IGNORECASE | re.MULTILINE) is not None


def afe_body(root):
    """The afe subcircuit of ip/afe.spice without its includes, which the run's netlist replaces."""
    path = os.path.join(root, "ip", "afe.spice")
    with open(path) as handle:
        lines = [line for line in handle if not line.lower().startswith(".include")]
    text = "".join(lines)
    if ".subckt afe" not in text or ".ends afe" not in text:
        raise waves.MeasureError(f"{path} holds no afe subcircuit")
    return text
