"""Coupling capacitance in the extraction: why Magic runs at a one-unit halo (its cross-plane fringe
grows with the halo), that a kit device's own terminal coupling is taken off, and the cross-check
of two extractors on one cell (kuwen/layout/kpex.py)."""
import pytest

from kuwen.layout import flow as layout_flow
from kuwen.layout import kpex, magic, pex

WIRES = """load wires
box 0um 0um 10um 1um
paint poly
label P c poly
box 0um 4um 10um 5um
paint m1
label M c m1
box 20um 0um 30um 1um
paint m1
label A c m1
box 24um -5um 25um 5um
paint m2
label B c m2
box 40um 0um 40um 0um
magic::gencell sky130::sky130_fd_pr__nfet_01v8 n0 {nfet}
select top cell
flatten wiresflat
load wiresflat
extract no all
extract do capacitance
extract do coupling
{halo}
extract all
"""


def _extract(tmp_path, halo):
    wd = tmp_path / (halo.replace(" ", "_") or "default")
    magic.run(WIRES.format(nfet=pex._kit_args("sky130_fd_pr__nfet_01v8", 12.51, 4.0), halo=halo), wd, "wires")
    ext = wd / "wiresflat.ext"
    caps = kpex.magic_caps(ext)
    (dev,) = pex._devices(ext.read_text())
    _, gate, src, drn = dev[3][:4]                 # substrate, gate, source, drain
    return caps, gate, (src, drn)


def test_magic_fringe_grows_with_the_halo_and_one_unit_counts_it_once(tmp_path):
    """Default halo: a poly line and a metal1 line 3 um apart couple by 127 fF (the tech's
    (46.72 + 16.69) aF/um x 10 um, 200 times over) and the nfet's gate by 988 fF to each of its
    source and drain. One-unit halo: neither; a metal1/metal2 crossing of 1 x 1 um keeps its area
    term and counts each edge's fringe twice (595 aF; the tech's terms make 364 aF)."""
    d, g, sd = _extract(tmp_path, "")
    assert kpex.pair(d, "P", "M") == pytest.approx(126.82, rel=0.01)
    assert all(kpex.pair(d, g, n) > 900 for n in sd)
    one, g1, sd1 = _extract(tmp_path, f"extract halo {pex.HALO_UNITS}")
    assert kpex.pair(one, "P", "M") == 0
    assert all(kpex.pair(one, g1, n) == 0 for n in sd1)
    overlap, fringe = 133.86e-3, 2 * (67.05 + 48.19) * 1e-3         # fF: 1 um^2 and four 1 um edges
    assert kpex.pair(one, "A", "B") == pytest.approx(overlap + 2 * fringe, rel=0.01)


def test_a_mim_units_own_coupling_is_taken_off(tmp_path):
    """One 6.92 um cap_mim_m3_1 alone: 7.3 fF between its plates beside the model's 100 fF; in a
    cell with three of them on nets T/Bt, three times that comes off the T-Bt coupling."""
    spec = ("sky130_fd_pr__cap_mim_m3_1", 6.92, 6.92)
    own = pex.device_self_coupling([spec], tmp_path / "dev")[spec]
    assert sum(own.values()) / 1000 == pytest.approx(7.27, rel=0.05)           # aF in the .ext
    (i, j), c = next(iter(own.items()))
    terms = ["None", "x", "y"]
    terms[i], terms[j] = "T", "Bt"
    dev = (f'device csubckt {spec[0]} 0 0 1 1 w=1384 l=1384 "{terms[0]}" "{terms[1]}" 5216 0 "{terms[2]}" 0 1,1\n')
    ext = tmp_path / "cell.ext"
    ext.write_text(dev * 3 + f'cap "T" "Bt" {3 * c + 5000:.6g}\ncap "T" "Q" 1000\n')
    taken = pex.remove_device_coupling(ext, tmp_path / "dev")
    caps = kpex.magic_caps(ext)
    assert kpex.pair(caps, "T", "Bt") == pytest.approx(5.0, rel=1e-3)
    assert kpex.pair(caps, "T", "Q") == pytest.approx(1.0)
    assert sum(taken.values()) == pytest.approx(3 * c, rel=1e-6)


def test_two_extractors_agree_on_the_bank_within_the_stated_ratio():
    """kuwen_pga_bank (the summing node, the gain groups' bottom plates and Cf): total capacitance
    of every signal net by Magic and by KLayout-PEX, ratio inside kpex.TOTAL_RATIO."""
    assert layout_flow.main(["layout", "--cell", "kuwen_pga_bank"]) == 0
    rows, mag, kp = kpex.cross_check("kuwen_pga_bank")
    nets = {r[0] for r in rows}
    assert {"SUM", "OUT", "B0", "B1", "B2", "B3", "B4"} <= nets
    for n, m, k, r in rows:
        assert kpex.TOTAL_RATIO[0] <= r <= kpex.TOTAL_RATIO[1], (n, m, k)
    assert kpex.pair(mag, "B4", "SUM") > 0 and kpex.pair(kp, "B4", "SUM") > 0
