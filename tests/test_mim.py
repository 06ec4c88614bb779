from kuwen import mim


def test_mim_density_from_simulation_on_both_libraries():
    caps = mim.measure()
    for m, c in caps.items():
        assert 1.9e-15 < c["ca"] < 2.1e-15, m          # F/um^2
        assert 0 < c["cp"] < 0.5e-15, m                 # F/um
    # 20 pF at ~2 fF/um^2 is about 1e4 um^2
    a = mim.area_um2(20e-12, caps["combined"]["ca"], caps["combined"]["cp"])
    assert 9000 < a < 10000
