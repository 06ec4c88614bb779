"""kuwen_pga (issue 4, in progress): gain per code, pass band, and the 16x planted fault."""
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


def test_open_16x_bank_fails_the_gain_rows(net):
    faulty = BUILD / "faults" / "pga_open_16x" / "kuwen_pga.spice"
    faulty.parent.mkdir(parents=True, exist_ok=True)
    faulty.write_text(pb.open_16x(net.read_text()))
    v = _ac(faulty, "fault_pga_open_16x")
    g = v["gain_by_code"]
    assert abs(g[31] - pb.nominal_db(31)) > 1.0            # codes with bit 4 lose the 16x group
    assert abs(g[16] - pb.nominal_db(16)) > 10.0
    assert abs(g[8] - pb.nominal_db(8)) < 0.25             # codes without it are untouched
