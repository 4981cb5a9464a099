# SPDX-License-Identifier: Apache-2.0
import os
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TAG = "SPDX-License-Identifier: Apache-2.0"
SOURCE_ENDINGS = (".py", ".sv", ".sp", ".spice", ".inc", ".toml", ".sh")
# the locked limits are copied unchanged, and a patch's first lines name its bug
EXEMPT = {"signoff/chan.limits.toml"}


def sources():
    listed = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    return [path for path in listed if path not in EXEMPT and not path.startswith("tests/faults/")
            and (path.endswith(SOURCE_ENDINGS) or os.path.basename(path) in ("Makefile", "run"))]


def test_licence_present():
    with open(os.path.join(ROOT, "LICENSE")) as handle:
        assert "Apache License" in handle.read(200)


def test_every_source_has_spdx_line():
    found = sources()
    assert "Makefile" in found and "rtl/conv.sv" in found
    missing = []
    for path in found:
        with open(os.path.join(ROOT, path)) as handle:
            head = [handle.readline() for _ in range(3)]
        if not any(TAG in line for line in head):
            missing.append(path)
    assert missing == []
