# SPDX-License-Identifier: Apache-2.0
import glob
import os
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
CASES = os.path.join(ROOT, "tests", "cases")

# conv.sv holds conv's package and its submodules, so the file-name rule is off.
FLAGS = ["--lint-only", "-Wall", "-Wno-DECLFILENAME"]


def lint(top, files):
    verilator = shutil.which("verilator")
    if verilator is None:
        pytest.fail("verilator is not installed")
    return subprocess.run([verilator, *FLAGS, "--top-module", top, *files],
                          capture_output=True, text=True, timeout=120)


def test_sources_found():
    assert [os.path.basename(path) for path in SOURCES] == ["conv.sv", "conv_cosim.sv"]


@pytest.mark.parametrize("path", SOURCES, ids=os.path.basename)
def test_no_implicit_nets(path):
    with open(path) as handle:
        lines = [line.strip() for line in handle]
    first = next(line for line in lines if line and not line.startswith("//"))
    assert first == "`default_nettype none"
    assert lines[-1] == "`default_nettype wire"


@pytest.mark.parametrize("top", ["conv", "conv_cosim"])
def test_lint_clean(top):
    result = lint(top, SOURCES)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "%Warning" not in result.stderr and "%Error" not in result.stderr


def test_lint_catches_implicit_net():
    result = lint("implicit_net", [os.path.join(CASES, "implicit_net.sv")])
    assert result.returncode != 0
    assert "typo" in result.stderr
