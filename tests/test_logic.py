# SPDX-License-Identifier: Apache-2.0
import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
IVERILOG = "/usr/local/bin/iverilog"
VVP = "/usr/local/bin/vvp"
RESET_SOURCES = [os.path.join(ROOT, "rtl", "tb", name) for name in ("clock_source.sv", "conv_reset_tb.sv")]


def reset_unknowns(conv, folder):
    """The figure of the reset test run on the given conv source."""
    if not (os.path.exists(IVERILOG) and os.path.exists(VVP)):
        pytest.fail("Icarus Verilog 13 is not installed in /usr/local/bin")
    binary = os.path.join(folder, "reset.vvp")
    subprocess.run([IVERILOG, "-g2012", "-o", binary, "-s", "conv_reset_tb", conv, *RESET_SOURCES],
                   check=True, capture_output=True, text=True, timeout=120)
    result = subprocess.run([VVP, "-n", binary], check=True, capture_output=True, text=True, timeout=120)
    found = re.findall(r"^reset_unknowns = (\d+)$", result.stdout, re.M)
    assert len(found) == 1, result.stdout
    return int(found[0])


def test_reset_clean(tmp_path):
    assert reset_unknowns(os.path.join(ROOT, "rtl", "conv.sv"), str(tmp_path)) == 0


def test_reset_counts_register_without_reset(tmp_path):
    with open(os.path.join(ROOT, "rtl", "conv.sv")) as handle:
        source = handle.read()
    line = "            code     <= '0;\n"
    assert source.count(line) == 1
    mutant = tmp_path / "conv.sv"
    mutant.write_text(source.replace(line, ""))
    # code stays unknown from power-up and from each PD until FS edge 3
    assert reset_unknowns(str(mutant), str(tmp_path)) >= 16


def test_bench_without_compiler_prints_no_figure(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), IVERILOG=str(tmp_path / "iverilog"))
    result = subprocess.run(["bash", os.path.join(ROOT, "rtl", "tb", "run.sh")], cwd=ROOT,
                            capture_output=True, text=True, timeout=60, env=environment)
    assert result.returncode != 0
    assert " = " not in result.stdout
