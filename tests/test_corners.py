"""Resistor/MiM corners and the process Monte Carlo: the model lines a bench loads (kuwen/pdk.py
lib_lines) are the kit's own sections where the kit has them, move res_xhigh_po and the MiM as the
kit's parameter files say, and the case names parse back."""
import re

import numpy as np
import pytest

from kuwen import bench, cases, pdk, signoff
from kuwen import ngspice as ng

KIT_RC = {"rlcl": "ll", "rhch": "hh", "rhcl": "hl", "rlch": "lh"}


@pytest.mark.parametrize("models", pdk.MODEL_LIBS)
def test_tt_with_each_rc_corner_is_the_kits_section(models):
    """tt MOS with an R/C corner is, line for line, the kit's ll/hh/hl/lh section; every other MOS
    corner keeps its own MOS lines and takes those R/C lines."""
    secs = pdk.kit_sections(models)
    assert pdk.RC_CORNERS == KIT_RC
    for rc, kit in KIT_RC.items():
        assert pdk.lib_lines("tt", rc, models)[1:] == secs[kit]
        for corner in pdk.CORNERS:
            lines = pdk.lib_lines(corner, rc, models)[1:]
            rc_lines = [l for l in secs[kit] if l not in secs["tt"]]
            mos_lines = [l for l in secs[corner] if l not in secs["tt"]]
            assert all(l in lines for l in rc_lines + mos_lines), (corner, rc)
            assert not any(re.search(r"_nom\.spice|res_typical", l) for l in lines), (corner, rc)
    mm = pdk.lib_lines("ss_mm", "rhch", models)
    assert any(re.search(r"(?i)mc_mm_switch\s*=\s*1", l) for l in mm)
    assert pdk.lib_lines("ss", None, models) == [pdk.lib_line("ss", models)]


def test_process_and_mismatch_section_switches_both_on():
    lines = pdk.lib_lines("mc_mm")
    assert any(re.search(r"(?i)mc_mm_switch\s*=\s*1$", l) for l in lines)
    assert any(re.search(r"(?i)mc_pr_switch\s*=\s*1$", l) for l in lines)
    assert not any(re.search(r"(?i)mc_mm_switch\s*=\s*0", l) for l in lines)
    with pytest.raises(pdk.SetupError):
        pdk.lib_lines("mc_mm", "rlcl")
    with pytest.raises(pdk.SetupError):
        pdk.lib_lines("tt", "xx")


def test_case_keys_and_sets():
    c = cases.parse("ff-rlcl_85,ss_-20")
    assert [x.key for x in c] == ["ff-rlcl_85", "ss_-20"] and c[0].rc == "rlcl" and c[1].rc is None
    assert cases.Case("tt", 27, rc="nom").key == "tt_27"
    assert any(x.rc for x in cases.CI) and len(cases.CI) == 4
    keys = [x.key for x in cases.FULL]
    assert len(keys) == len(set(keys)) == 5 * 3 + 2 + 5 * 4 * 3
    assert {x.rc for x in cases.FULL} == {None, *pdk.RC_CORNERS}
    assert cases.label("sf-rhch_-20").startswith("sf-rhch_-20")
    with pytest.raises(pdk.SetupError):
        cases.parse("tt-xx_27")
    assert signoff.main(["--block", "kuwen_ptat", "--cases", "tt-xx_27"]) == 2
    assert signoff.main(["--block", "kuwen_ptat", "--cases", "none", "--mc", "1", "--mc-corner", "zz"]) == 2


def _rc_deck(case, n=1):
    """n copies of one res_xhigh_po (w 0.35, l 15) and one 10 x 10 um MiM, each from its own ideal
    source: R from the DC current, C from the AC current at 1 MHz."""
    L = [f"* rc corners {case.key}", *pdk.lib_lines(case.corner, case.rc), f".temp {case.temp:g}"]
    for k in range(n):
        L += [f"vr{k} r{k} 0 dc 1", f"xr{k} r{k} 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=15",
              f"vc{k} c{k} 0 dc 0 ac 1", f"xc{k} c{k} 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10"]
    c = ["op"] + [f"let r{k} = -1/i(vr{k})" for k in range(n)] + [
        "wrdata rc_op.dat " + " ".join(f"r{k}" for k in range(n)), "ac lin 1 1e6 1e6"] + [
        f"let c{k} = -imag(i(vc{k}))/(2*pi*1e6)" for k in range(n)] + [
        "wrdata rc_ac.dat " + " ".join(f"c{k}" for k in range(n))]
    return bench.deck(L, c)


def _measure(tmp_path, named_cases, n=1):
    jobs = [ng.Job(name, _rc_deck(c, n), tmp_path / name, ["rc_op.dat", "rc_ac.dat"])
            for name, c in named_cases.items()]
    out = {}
    for (name, _), r in zip(named_cases.items(), ng.run_all(jobs)):
        out[name] = (np.array([float(r["rc_op.dat"][f"r{k}"][0]) for k in range(n)]),
                     np.array([float(r["rc_ac.dat"][f"c{k}"][0]) for k in range(n)]))
    return out


def test_rc_corners_move_the_resistor_and_the_mim(tmp_path):
    """res_xhigh_po by the kit's -300/+300 ohm/sq on 2000 (-15/+15 %), the MiM down at low C and up
    at high C; the R/C corner moves R and C alike under any MOS corner."""
    m = _measure(tmp_path, {"nom": cases.Case("tt"), "rlcl": cases.Case("tt", rc="rlcl"),
                            "rhch": cases.Case("tt", rc="rhch"), "ss_rlcl": cases.Case("ss", rc="rlcl"),
                            "ff_rhcl": cases.Case("ff", rc="rhcl")})
    r = {k: v[0][0] for k, v in m.items()}
    c = {k: v[1][0] for k, v in m.items()}
    assert r["rlcl"] / r["nom"] == pytest.approx(0.85, abs=0.03)
    assert r["rhch"] / r["nom"] == pytest.approx(1.15, abs=0.03)
    assert c["rlcl"] / c["nom"] < 0.95 and c["rhch"] / c["nom"] > 1.05
    assert r["ss_rlcl"] == pytest.approx(r["rlcl"], rel=1e-6, abs=0)
    assert c["ss_rlcl"] == pytest.approx(c["rlcl"], rel=1e-6, abs=0)
    assert r["ff_rhcl"] == pytest.approx(r["rhch"], rel=1e-6, abs=0)
    assert c["ff_rhcl"] == pytest.approx(c["rlcl"], rel=1e-6, abs=0)


def test_process_monte_carlo_as_the_kit_ships_it(tmp_path):
    """mc_mm: each copy in a deck draws its own mismatch. The kit writes the process spread of the
    sheet resistances and of the MiM's area term as GAUSS(0, rel, 1), which ngspice evaluates as a
    relative spread of a zero nominal: zero. So decks of two seeds draw the same res_xhigh_po, and
    the MiM moves only through its AGAUSS width term: the process Monte Carlo leaves R at nominal
    (reports/signoff_full.md), and the R/C corners are what covers its process spread. This test
    fails when the kit changes."""
    a = _rc_deck(cases.Case("mc_mm"), 4).replace(".control", ".option seed=11\n.control", 1)
    b = _rc_deck(cases.Case("mc"), 1).replace(".control", ".option seed=11\n.control", 1)
    c = _rc_deck(cases.Case("mc"), 1).replace(".control", ".option seed=12\n.control", 1)
    res = ng.run_all([ng.Job(n, d, tmp_path / n, ["rc_op.dat", "rc_ac.dat"])
                      for n, d in (("mm", a), ("pr11", b), ("pr12", c))])
    r_mm = [float(res[0]["rc_op.dat"][f"r{k}"][0]) for k in range(4)]
    assert np.std(r_mm) / np.mean(r_mm) > 0.002                     # mismatch: copies differ
    r11, r12 = float(res[1]["rc_op.dat"]["r0"][0]), float(res[2]["rc_op.dat"]["r0"][0])
    c11, c12 = float(res[1]["rc_ac.dat"]["c0"][0]), float(res[2]["rc_ac.dat"]["c0"][0])
    print(f"process draws, seeds 11 and 12: R {r11:.6g} {r12:.6g} ohm, C {c11:.6g} {c12:.6g} F")
    assert r11 == pytest.approx(r12, rel=1e-4, abs=0)   # the kit's 4 % sheet spread would be 400x this
    assert abs(c11 / c12 - 1) > 1e-3                    # the MiM's width term does draw
