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
