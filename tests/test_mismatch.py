# SPDX-License-Identifier: Apache-2.0
import os

import pytest

from mismatch import models, study

KIT_BLOCK = """.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
+ 
.param  l = 1 w = 1 nf = 1
+ swx_vth = {sw_vth0+sw_mm_vth0*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
* + deltox = 0.3*sw_mm_tox * mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)
Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w}
.ends sky130_fd_pr__nfet_01v8"""


def test_renamed_copy_takes_its_draw_per_instance():
    text = models.renamed(KIT_BLOCK, "sky130_fd_pr__nfet_01v8")
    assert text.startswith(".subckt sky130_fd_pr__nfet_01v8__mm ")
    assert text.rstrip().endswith(".ends sky130_fd_pr__nfet_01v8__mm")
    assert "sw_mm_vth0*mm_z/sqrt(l*w*mult)" in text
    assert "mm_z = 0" in text.splitlines()[2]
    # the commented kit line stays as it was
    assert "* + deltox = 0.3*sw_mm_tox * mismatch_factor*MC_MM_SWITCH*AGAUSS" in text


def test_renamed_copy_refuses_a_block_without_one_draw():
    with pytest.raises(RuntimeError):
        models.renamed(KIT_BLOCK.replace("mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)", "1"),
                       "sky130_fd_pr__nfet_01v8")


@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="needs the kit")
def test_every_kit_fet_of_the_channel_is_copied():
    text = models.kit_models()
    for name in models.DEVICES:
        assert "mm_z" in models.renamed(models.subcircuit(text, name), name)


def test_draws_are_fixed_by_seed_and_path():
    assert study.draw(3, "cco.XP.XNd") == study.draw(3, "cco.XP.XNd")
    assert study.draw(3, "cco.XP.XNd") != study.draw(3, "cco.XN.XNd")
    assert study.draw(3, "cco.XP.XNd") != study.draw(4, "cco.XP.XNd")


def device(line):
    parsed = study.parse_device(line)
    assert parsed is not None, line
    return parsed


def test_ring_groups_follow_the_connections():
    diode = device("XNd ICTRL ICTRL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 $ unit")
    branch_n = device("XNb VP VN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4")
    branch_p = device("XPb VP VP DVDD DVDD sky130_fd_pr__pfet_01v8 w=2 l=4")
    starve_n = device("XNs3 N3 VN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4")
    starve_p = device("XPs3 P3 VP DVDD DVDD sky130_fd_pr__pfet_01v8 w=2 l=4")
    delay = device("XNw3 Y3 Y2 N3 VSS sky130_fd_pr__nfet_01v8 w=1 l=1")
    assert study.ring_diode(diode) and not study.ring_diode(branch_n)
    assert study.ring_bias_branch(branch_n) and study.ring_bias_branch(branch_p)
    assert not study.ring_bias_branch(starve_n) and not study.ring_bias_branch(starve_p)
    assert study.ring_starving_n(starve_n) and not study.ring_starving_n(branch_n)
    assert study.ring_starving_p(starve_p) and not study.ring_starving_p(branch_p)
    assert study.ring_delay(delay) and not study.ring_delay(starve_n)


def test_both_fingers_of_a_bias_stack_are_in_the_bias_branch():
    upper_n = device("XNba VP VN NSTACK VSS sky130_fd_pr__nfet_01v8 w=1 l=4")
    lower_n = device("XNbb NSTACK VN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4")
    upper_p = device("XPba PSTACK VP DVDD DVDD sky130_fd_pr__pfet_01v8 w=2 l=4")
    lower_p = device("XPbb VP VP PSTACK DVDD sky130_fd_pr__pfet_01v8 w=2 l=4")
    for finger in (upper_n, lower_n, upper_p, lower_p):
        assert study.ring_bias_branch(finger)
        assert not study.ring_starving_n(finger) and not study.ring_starving_p(finger)


def test_steer_groups_follow_the_connections():
    ms = device("XMs1 DM G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4")
    reference = device("XPr1 SR VPB AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4")
    cascode = device("XPrc1 WE VPCS SR AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1")
    npath = device("XPo1 SO VPN AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4")
    switch = device("XPsw IB EN3B VPCS AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5")
    assert study.steer_ms(ms) and not study.steer_ms(reference)
    assert study.steer_pmos_ref(reference) and study.steer_pmos_ref(cascode)
    assert study.steer_pmos_npath(npath) and not study.steer_pmos_npath(reference)
    assert not study.steer_pmos(switch)


def test_only_the_chosen_devices_are_drawn():
    text = "XNd ICTRL ICTRL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 $ unit\nXRf ICTRL VN VSS sky130_fd_pr__res_high_po w=0.35 l=510"
    drawn = {}
    out = study.with_draws(text, "cco.XP", study.ring_diode, 5, drawn).splitlines()
    assert out[0].split()[5] == "sky130_fd_pr__nfet_01v8__mm"
    assert out[0].split()[-1] == f"mm_z={study.draw(5, 'cco.XP.XNd'):.6f}"
    assert out[1] == text.splitlines()[1]
    assert list(drawn) == ["cco.XP.XNd"]


def test_steer_points_need_every_operating_point(tmp_path):
    (tmp_path / "run.log").write_text("point 0: icell 0 ip 8e-07 in 8e-07 we_err 0 hold 0\n")
    with pytest.raises(study.waves.MeasureError):
        study.steer_points(str(tmp_path), lambda current: current)


def test_steer_points_refuse_an_open_loop(tmp_path):
    lines = [f"point {n}: icell {i:g} ip 8e-07 in 8e-07 we_err {0.5 if n == 3 else 0} hold 0"
             for n, i in enumerate(study.TRANSFER_POINTS)]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    with pytest.raises(study.waves.MeasureError):
        study.steer_points(str(tmp_path), lambda current: current)
