"""gm/ID data from ngspice, corner labels, and the sizing's predicted figures against the spec."""
import numpy as np
import pytest

from blocks.kuwen_amp import design, sizing
from kuwen import spec
from kuwen.gmid import lut, sweep


def test_sweeps_are_physical(table):
    for dev in sweep.DEVICES:
        for L in sweep.LENGTHS:
            c = table.curve(dev, L)
            raw = c["gm"] / c["id"]
            # falls from weak to strong inversion (a model wiggle of < 0.05 1/V tolerated)
            assert np.all(np.diff(raw) <= 0.05), (dev, L)
            assert np.all(np.diff(c["gm_id"]) <= 0), (dev, L)
            assert c["id"][-1] > c["id"][0] > 0
    # longer channel, more intrinsic gain
    assert table.at("nfet_01v8", 4.0, 12).gm_gds > table.at("nfet_01v8", 0.5, 12).gm_gds


def test_corner_sections_labelled_by_measurement(gmid_data):
    cls = lut.classify_corners(gmid_data)
    assert cls["tt"]["label"] == "typ"
    assert cls["ss"]["label"] == "nsps" and cls["ff"]["label"] == "nfpf"
    # the library comment says sf = slow N / fast P; the devices say otherwise
    assert cls["sf"]["label"] == "nfps"
    assert cls["fs"]["label"] == "nspf"


def test_sized_widths_follow_current_density(table):
    d = design.DEFAULT
    s = sizing.size(d, table)
    # mirrors are counts of one unit device: unit count ratio = current ratio
    assert s["ML"].w_unit == s["M7B"].w_unit and s["ML"].L == s["M7B"].L
    assert s["ML"].units / s["M7B"].units == pytest.approx(d.iout / (d.i2 / 2))
    assert s["MF"].units / s["M3"].units == pytest.approx(d.iout / (d.i1 / 2))
    assert s["M0"].units / s["MB2"].units == pytest.approx(d.i1 / d.ibias)
    assert all(x.L >= 0.35 and x.w_unit >= 0.42 for x in s.values())


def test_non_integer_mirror_ratio_is_refused():
    with pytest.raises(ValueError, match="whole number"):
        design.DEFAULT.with_(iout=4.0e-6)


def test_predicted_figures_meet_spec(table):
    d = design.DEFAULT
    p = sizing.predict(d, table)
    rows = spec.rows(spec.load("kuwen_amp"))
    for name, v in sizing.figures(d, p).items():
        ok, margin = spec.judge(rows[name], v)
        assert ok, (name, v, margin)
    assert p["tail2_vds"] > 0.12 and p["tail1_vds"] > 0.2       # tails stay in saturation


def test_feedforward_raises_margin(table):
    smc_ = sizing.predict(design.DEFAULT.with_(topology="smc"), table)
    ffc = sizing.predict(design.DEFAULT.with_(topology="smffc"), table)
    assert ffc["pm"] > smc_["pm"] + 5


def test_quartered_cm_loses_margin(table):
    """A model that could not see Cm would pass this; ours must lose the PM row."""
    d = design.DEFAULT.with_(topology="smc")
    p = sizing.predict(d.with_(cm=d.cm / 4), table)
    ok, _ = spec.judge(spec.rows(spec.load("kuwen_amp"))["phase_margin"], p["pm"])
    assert not ok
