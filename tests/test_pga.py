"""kuwen_pga: gain per code, pass band, the sign-off short form and the 16x planted fault."""
import pytest

from kuwen import BUILD, benches, bias
from kuwen import ngspice as ng
from kuwen import pga_benches as pb


@pytest.fixture(scope="module")
def net():
    return bias.write_netlist()


def _ac(netlist, tag):
    job = pb.jobs_for(benches.Case(), netlist, "short", tag, ("pga_ac",))[0]
    return pb.measure(ng.run(job))


def test_gain_per_code_and_pass_band(net):
    v = _ac(net, "pga_test")
    for n, g in v["gain_by_code"].items():
        assert g == pytest.approx(pb.nominal_db(n), abs=0.25), n
    assert v["hp_corner"] < 2.0                 # pseudo-resistor corner far below the OOK band
    assert v["lp_corner"] > 5.0                 # kHz, at the top code
    assert v["output_dc"] == pytest.approx(0.9, abs=0.1)


def test_cold_operating_point_is_the_running_stage(net):
    """tt -20 C: the case whose operating point landed with the PTAT core off (e2 at -1.9e8 V)
    and then, in the analysis after it, latched with OUT at VDD. Bias on, gain per code right,
    and supply ripple held off the output."""
    job = pb.jobs_for(benches.Case("tt", -20.0), net, "short", "pga_test_cold", ("pga_ac",))[0]
    v = pb.measure(ng.run(job))
    assert 0.35 < v["bias_current"] < 0.75
    assert v["output_dc"] == pytest.approx(0.95, abs=0.05)
    for n, g in v["gain_by_code"].items():
        assert g == pytest.approx(pb.nominal_db(n), abs=0.25), n
    assert v["psrr_plus_1k"] > 50


def test_open_16x_bank_fails_the_gain_rows(net):
    faulty = BUILD / "faults" / "pga_open_16x" / "kuwen_pga.spice"
    faulty.parent.mkdir(parents=True, exist_ok=True)
    faulty.write_text(pb.open_16x(net.read_text()))
    v = _ac(faulty, "fault_pga_open_16x")
    g = v["gain_by_code"]
    assert abs(g[31] - pb.nominal_db(31)) > 1.0            # codes with bit 4 lose the 16x group
    assert abs(g[16] - pb.nominal_db(16)) > 10.0
    assert abs(g[8] - pb.nominal_db(8)) < 0.25             # codes without it are untouched


@pytest.fixture(scope="module")
def signoff():
    """The CI short form of the sign-off: CI cases and 30 Monte Carlo copies per code."""
    import json
    from kuwen import pga_signoff
    rc = pga_signoff.main(["--cases", "ci", "--mc", "30", "--seed", "1"])
    recs = [r for r in json.loads((BUILD / "spec" / "kuwen_pga.json").read_text()) if r["view"] == "schematic"]
    return rc, recs


def test_signoff_covers_every_row_and_exit_code_follows_failures(signoff):
    from kuwen import spec
    rc, recs = signoff
    rows = {r["name"] for r in spec.load("kuwen_pga")["rows"]}
    assert {r["row"] for r in recs} == rows
    assert {r["corner"].split(" ")[0] for r in recs} >= {"tt_27", "ss_85", "ff_-20", "mc"}
    assert rc == (1 if any(not r["pass"] for r in recs) else 0)


def test_signoff_every_row_passes(signoff):
    rc, recs = signoff
    bad = sorted({(r["row"], r["corner"]) for r in recs if not r["pass"]})
    assert not bad
    assert rc == 0


def test_signoff_rejects_bad_input():
    from kuwen import pga_signoff
    assert pga_signoff.main(["--cases", "xx_27", "--mc", "0"]) == 2
    assert pga_signoff.main(["--cases", "tt", "--mc", "-1"]) == 2


def test_thd_of_a_stage_without_its_swing_is_no_figure():
    """A stage stuck at a rail or with its bias off gives a flat output: its THD rows must fail
    (no figure), not pass on the noise of a flat line."""
    import numpy as np
    from kuwen import spec
    t = np.linspace(0, 4e-3, 4001)
    good = 0.9 + 0.4 * np.sin(2 * np.pi * 1e3 * t)
    flat = 0.492 + 1e-4 * np.sin(2 * np.pi * 1e3 * t) + 1e-6 * np.sin(2 * np.pi * 2e3 * t)
    m = pb.measure({"pga_thd.dat": {"time": t, "v(out_a)": good, "v(out_b)": flat}})
    assert m["thd"] < -100
    assert m["output_swing_thd"] != m["output_swing_thd"]          # NaN
    row = spec.rows(spec.load("kuwen_pga"))["output_swing_thd"]
    assert spec.judge(row, m["output_swing_thd"])[0] is False
