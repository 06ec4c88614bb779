"""kuwen_ptat: its characterisation (make bias) and its own sign-off against its spec."""
import numpy as np
import pytest

from blocks.kuwen_ptat import characterise
from kuwen import block, cases, signoff

PTAT = block.get("kuwen_ptat")


@pytest.fixture(scope="module")
def ptat():
    return characterise.run()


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


@pytest.fixture(scope="module")
def ci_signoff():
    return signoff.run(PTAT, "schematic", cases.CI, "short", PTAT.mc.ci_samples, 1,
                       name="schematic_kuwen_ptat_ci")


def test_signoff_measures_every_row_and_agrees_with_the_characterisation(ci_signoff, ptat):
    """Every row has a record at every CI case (the Monte Carlo row once); the bench's IOUT at tt 27
    is the characterisation's, and its temperature ratio the one make bias reports."""
    res, recs, rc = ci_signoff
    rows = {r["name"] for r in PTAT.spec()["rows"]}
    assert {r["row"] for r in recs} == rows
    for row in rows - {"output_current_sigma"}:
        assert {r["corner"].split(" ")[0] for r in recs if r["row"] == row} == {c.key for c in cases.CI}, row
    d = ptat["temp"][("combined", "tt", "generic")]
    tt = res["cases"]["tt_27"]
    assert tt["output_current"] == pytest.approx(float(np.interp(27, d["T"], d["i"])) * 1e6, rel=0.01)
    ratio = float(np.interp(85, d["T"], d["i"]) / np.interp(-20, d["T"], d["i"]))
    assert tt["temperature_ratio"] == pytest.approx(ratio, rel=0.01)
    assert rc == (1 if any(r["passed"] is False for r in recs) else 0)


def test_a_core_that_never_starts_fails_its_row():
    """A start-up record of a core that stays off (IOUT near zero) reads no time: the row fails."""
    from blocks.kuwen_ptat import benches
    from kuwen import spec
    t = np.linspace(0, 200e-6, 2001)
    m = benches.measure_startup({"ptat_start.dat": {"time": t, "iout": 1e-12 * np.ones_like(t)}})
    assert not spec.judge(spec.rows(PTAT.spec())["startup_time"], m["startup_time"])[0]
    ok = benches.measure_startup({"ptat_start.dat": {"time": t, "iout": 0.5e-6 * (1 - np.exp(-t / 2e-6))}})
    assert 4.5 < ok["startup_time"] < 4.8         # 2 us x ln 10
