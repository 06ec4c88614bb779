"""kuwen_ptat: the PTAT bias of the gain stage."""
import numpy as np
import pytest

from kuwen import bias


@pytest.fixture(scope="module")
def ptat():
    return bias.run()


def test_starts_from_a_supply_ramp_at_every_corner(ptat):
    for (corner, temp), s in ptat["start"].items():
        assert s["final"] > 0.3e-6, (corner, temp)
        assert s["t90"] < 20e-6, (corner, temp)


def test_current_is_ptat_and_set_by_delta_vbe(ptat):
    d = ptat["temp"][("combined", "tt", "generic")]
    i27 = float(np.interp(27, d["T"], d["i"]))
    assert i27 == pytest.approx(0.5e-6, rel=0.1)
    ratio = float(np.interp(85, d["T"], d["i"]) / np.interp(-20, d["T"], d["i"]))
    assert ratio > (85 + 273.15) / (-20 + 273.15)         # at least PTAT
    dvbe = float(np.interp(27, d["T"], d["dvbe"]))
    assert dvbe == pytest.approx(8.617333e-5 * 300.15 * np.log(8), rel=0.05)


def test_resistor_cross_checked_on_both_libraries(ptat):
    c = ptat["temp"][("combined", "tt", "generic")]
    n = ptat["temp"][("ngspice", "tt", "generic")]
    z = ptat["temp"][("ngspice", "tt", "0p35")]
    at = lambda d, t: float(np.interp(t, d["T"], d["i"]))
    assert at(n, 27) == pytest.approx(at(c, 27), rel=0.01)
    assert abs(at(z, 27) / at(n, 27) - 1) > 0.1           # the fixed-width model really differs
