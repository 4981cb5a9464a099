# SPDX-License-Identifier: Apache-2.0
"""ngspice decks of the model bench, written into the run folder."""

import os

from measure.spice import afe_body

# injections of the sweep, -1.2 to +1.2 uA in steps of 0.3 uA
SWEEP_CURRENTS = [-1.2e-6, -0.9e-6, -0.6e-6, -0.3e-6, 0.0, 0.3e-6, 0.6e-6, 0.9e-6, 1.2e-6]

# the agreement run's injections
AGREE_CURRENTS = [1.0e-6, -1.0e-6]

# the noise estimate's operating point
NOISE_CURRENT = 1.0e-6

SUPPLIES = """\
Vavdd avdd 0 {avdd}
Vdvdd dvdd 0 {vdd}
"""

# The whole chain as the transfer testbench has it: settled operating point,
# RDY held high through 10 kohm, nodesets on the wake timer and the loops.
CHAIN_BLOCKS = """\
.include {cell}

Vpd pd_drive 0 0
Vvin vin_drive 0 {{rwe*avdd}}
Vinj inj_drive 0 {{rwe*avdd - icell*rinj}}

Xafe ce re we vin iref pd ckp ckn avdd dvdd 0 afe

* counter clock pins, 18 dfrtp_1 at 1.788 fF plus 10 fF of wire
Cckp ckp 0 {{cclk}}
Cckn ckn 0 {{cclk}}

VHOLD rdy_hold 0 {{vdd}}
RHOLD rdy_hold xafe.rdy 10k
RHOLDW rdy_hold xafe.wen 10k
.nodeset v(xafe.xseq.tw)={{vdd}} v(xafe.xseq.tr)={{vdd}} v(xafe.wen)={{vdd}} v(xafe.rdy)={{vdd}} v(xafe.en)={{vdd}} v(xafe.en3)={{avdd}} v(xafe.en3b)=0
+ v(xafe.rdy3)={{avdd}} v(xafe.rdy3b)=0
+ v(xafe.pd3)=0 v(xafe.pd3b)={{avdd}} v(ce)={{rwe*avdd}} v(re)={{rwe*avdd}} v(we)={{rwe*avdd}}
+ v(we_cell)={{rwe*avdd}} v(xafe.vwe)={{rwe*avdd}}
"""

CONTROL_HEAD = """\
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
"""


def head(title, header, netlist, current=0.0):
    return (f"{title}\n.include {header}\n.include {netlist}\n"
            f".param rwe={{1/3}} icell={current:.4g} rinj=10meg cclk={{18*1.788f + 10f}}\n")


def ring_options():
    # Ring runs are integrated at reltol 1e-4 against the period scatter and
    # mean bias of the default, and KLU is left out because it breaks .noise.
    return ".option reltol=1e-4 sparse\n"


def transient_points(currents, stops, step, prefix, vectors):
    lines = []
    for number, (current, stop) in enumerate(zip(currents, stops)):
        lines.append(f"alterparam icell={current:.4g}")
        lines.append("reset")
        lines.append(f"tran {step} {stop:.4g}")
        lines.append("let icell = i(vam)")
        lines.append(f"wrdata {prefix}{number}.txt {vectors} icell")
    return "\n".join(lines) + "\n"


def chain(title, header, netlist, root):
    cell = os.path.join(root, "bench", "cell.inc")
    return (head(title, header, netlist) + afe_body(root) + SUPPLIES + CHAIN_BLOCKS.format(cell=cell)
            + ring_options())


def sweep(header, netlist, root, currents, stops):
    """The analog chain at each injected current, one file per point, with its operating point first."""
    return (chain("model sweep: ring frequencies against the cell current", header, netlist, root)
            + ".save v(ckp) v(ckn) i(vam) v(we) v(xafe.vwe) v(xafe.rdy) i(vhold)\n"
            + CONTROL_HEAD
            + "op\nprint v(we) v(xafe.vwe) v(xafe.rdy) i(vhold) i(vam) > op.txt\n"
            + transient_points(currents, stops, "1n", "sweep", "v(ckp) v(ckn)")
            + ".endc\n.end\n")


def offset(header, netlist, root, stop, prefix):
    """The chain at no injected current, for one mismatch sample."""
    return (chain("model offset: the chain at no cell current", header, netlist, root)
            + ".save v(ckp) v(ckn) i(vam)\n"
            + CONTROL_HEAD
            + transient_points([0.0], [stop], "1n", prefix, "v(ckp) v(ckn)")
            + ".endc\n.end\n")


def agree(header, netlist, root, currents, stops):
    """The chain as the transfer testbench runs it, with its 0.5 ns step cap."""
    return (chain("model agreement: the analog chain at +-1.0 uA", header, netlist, root)
            + ".save v(ckp) v(ckn) i(vam)\n"
            + CONTROL_HEAD
            + transient_points(currents, stops, "0.5n", "agree", "v(ckp) v(ckn)")
            + ".endc\n.end\n")


def noise(header, netlist, root, current):
    """.op, .ac and .noise of the whole front end at the ring inputs.

    The .ac runs inject 1 A of AC current at IP, at IN and (through the
    injection source) into the cell, one at a time, so that the impedance at
    each ring input and its transimpedance from the cell current can be read.
    """
    cell = os.path.join(root, "bench", "cell.inc")
    return (head("model noise: the front end at the ring inputs", header, netlist, current)
            + afe_body(root) + SUPPLIES + CHAIN_BLOCKS.format(cell=cell)
            + "Iacp 0 xafe.ip dc 0 ac 0\nIacn 0 xafe.in dc 0 ac 0\n"
            + ".option sparse\n"
            + CONTROL_HEAD
            + "op\n"
            + "print v(xafe.ip) v(xafe.in) v(we) v(xafe.vwe) v(xafe.rdy) v(xafe.en) v(xafe.en3) i(vam) i(vhold) > noise_op.txt\n"
            + "alter @iacp[acmag]=1\n"
            + "ac dec 10 0.1 1e6\n"
            + "wrdata ac_ip.txt v(xafe.ip)\n"
            + "alter @iacp[acmag]=0\nalter @iacn[acmag]=1\n"
            + "ac dec 10 0.1 1e6\n"
            + "wrdata ac_in.txt v(xafe.in)\n"
            + "alter @iacn[acmag]=0\nalter @vinj[acmag]=1\n"
            + "ac dec 10 0.1 1e6\n"
            + "wrdata ac_cell.txt v(xafe.ip) v(xafe.in) i(vam)\n"
            + "noise v(xafe.ip) vinj dec 10 0.1 1e6 1\n"
            + "setplot previous\n"
            + "wrdata noise_ip.txt all\n"
            + "noise v(xafe.in) vinj dec 10 0.1 1e6 1\n"
            + "setplot previous\n"
            + "wrdata noise_in.txt all\n"
            + ".endc\n.end\n")
