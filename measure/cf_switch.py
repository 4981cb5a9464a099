# SPDX-License-Identifier: Apache-2.0
"""Charge of op1's Cf switch at RDY, from the cf_switch bench."""

import os
import sys

from measure import wake, waves

# Cf and CE are compared on 2 us means just before RDY and once the switch is
# off. The WE current is still settling from WEN at RDY, by a few nA over 10 us,
# so the same WE figure is also taken QUIET before RDY, where nothing switches,
# to show how much of it that settling alone gives.
MEAN = 2e-6
SETTLED = 4e-6
QUIET = 12e-6
RECORD = 19e-6


def steps(data, vdd):
    time = waves.column(data, "time")
    rdy = wake.rising(time, waves.column(data, "v(xafe.rdy)"), vdd / 2, "RDY")
    if time[-1] < rdy + RECORD:
        raise waves.MeasureError(f"the record ends {(time[-1] - rdy) * 1e6:.1f} us after RDY, "
                                 f"under {RECORD * 1e6:.0f} us")
    ce = waves.column(data, "v(ce)")
    cf = ce - waves.column(data, "v(xafe.fb)")
    current = waves.column(data, "i(vam)")

    def step(value):
        before = wake.window_mean(time, value, rdy - MEAN, rdy)
        after = wake.window_mean(time, value, rdy + SETTLED, rdy + SETTLED + MEAN)
        return after - before

    return {
        "t_rdy_us": (rdy - wake.RELEASE) * 1e6,
        "cf_step_uv": step(cf) * 1e6,
        "ce_step_uv": step(ce) * 1e6,
        "we_rdy_step_na": wake.rdy_step(time, current, rdy) * 1e9,
        "we_quiet_na": wake.rdy_step(time, current, rdy - QUIET) * 1e9,
    }


def measure(folder):
    return steps(waves.read(os.path.join(folder, "cf_switch.txt")), waves.supply("vdd"))


def main():
    return waves.run("cf_switch", measure)


if __name__ == "__main__":
    sys.exit(main())
