import pytest

from kuwen.gmid import lut, sweep


@pytest.fixture(scope="session")
def gmid_data():
    """The gm/ID sweeps, simulated once per test session (all corners at 27 C, tt hot and cold)."""
    data = sweep.run(corners=sweep.CORNERS, temps=(27.0,))
    data |= sweep.run(corners=("tt",), temps=(-20.0, 85.0))
    lut.NPZ.parent.mkdir(parents=True, exist_ok=True)
    sweep.save_npz(data, lut.NPZ)
    return data


@pytest.fixture(scope="session")
def table(gmid_data):
    return lut.LUT(gmid_data)


# Stage times for CI: the time spent in each test file (setup, call and teardown), in run order.
STAGES = {
    "test_hand_model": "hand model", "test_gmid_sizing": "gm/ID sweeps and sizing",
    "test_spec_and_plan": "spec and gain plan", "test_mim": "MiM model", "test_amp": "amplifier benches and MC",
    "test_ptat": "PTAT bias and its sign-off", "test_pga": "gain-stage benches and MC",
    "test_layout": "layout, DRC, LVS, rules", "test_blocks": "block registry and a new block",
    "test_release": "release views and the open-figures list",
    "test_corners": "R/C corners and the process Monte Carlo", "test_coupling": "coupling, two extractors",
    "test_postlayout": "extraction, post-layout benches and planted faults",
    "test_views": "hand-over views: xschem, LEF, Verilog-A model, CACE",
    "test_logic_layout": "logic macro: read_slang synthesis, ORFS place and route, GLS, DRC, LVS",
    "test_tile": "receiver tile: build with fill, DRC, density, LVS",
    "test_agc": "AGC logic and the chain co-simulation", "test_comp": "comparators, their sign-off",
    "test_envdet": "envelope detector, its sign-off",
}
_times = {}


def pytest_runtest_logreport(report):
    mod = report.nodeid.split("::")[0].rsplit("/", 1)[-1].removesuffix(".py")
    _times[mod] = _times.get(mod, 0.0) + report.duration


def pytest_terminal_summary(terminalreporter):
    tr = terminalreporter
    tr.section("stage times")
    for mod, t in _times.items():
        tr.write_line(f"{STAGES.get(mod, mod):40s} {t:7.1f} s")
    tr.write_line(f"{'total':40s} {sum(_times.values()):7.1f} s")
