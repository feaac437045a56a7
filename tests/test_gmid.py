import numpy as np
import pytest

from rimtrip import gmid


def square_law(vt=0.3, k=1e-3, slope=1e-6):
    """Sweep data in the layout gmid reads: ids, gm, gds, cgg, vth for each length."""
    vgs = np.linspace(0, 1.2, 241)
    overdrive = np.clip(vgs - vt, 1e-4, None)
    ids = k * overdrive ** 2
    gm = 2 * k * overdrive
    gds = slope * np.ones_like(vgs)
    cgg = 1e-14 * np.ones_like(vgs)
    vth = vt * np.ones_like(vgs)
    one = np.stack([ids, gm, gds, cgg, vth], axis=1)
    return vgs, np.repeat(one[:, None, :], len(gmid.LENGTHS_UM), axis=1)


def test_gm_id_table_of_a_square_law():
    vgs, data = square_law()
    rows = [row for row in gmid.gm_id_table(vgs, data) if row[0] == gmid.LENGTHS_UM[0]]
    by_target = {row[1]: row for row in rows}
    # gm/ID = 2 / overdrive, so gm/ID 10 sits 0.2 V above threshold, 20 at 0.1 V
    assert by_target[10][5] == pytest.approx(0.5, abs=2e-3)
    assert by_target[20][5] == pytest.approx(0.4, abs=2e-3)
    # current density at gm/ID 10: 1 mA/V2 x 0.04 V2 over 10 um
    assert by_target[10][2] == pytest.approx(4e-5 / gmid.WIDTH_UM, rel=0.02)


def test_threshold_table_constant_current():
    vgs, data = square_law(vt=0.3)
    rows = gmid.threshold_table(vgs, data)
    length, vth, vt_cc = rows[0]
    target = 100e-9 * gmid.WIDTH_UM / length
    assert vth == pytest.approx(0.3)
    assert vt_cc == pytest.approx(0.3 + np.sqrt(target / 1e-3), abs=2e-3)


def test_read_sweep_rejects_a_garbled_file(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("0 1 0 2\n")
    with pytest.raises(ValueError):
        gmid.read_sweep(path, len(gmid.LENGTHS_UM))


@pytest.fixture(scope="module")
def drivers_tt(tmp_path_factory):
    rows = gmid.driver_delays("tt_1p20V_27C", tmp_path_factory.mktemp("drivers"))
    return {(cell, load): times for cell, load, *times in rows}


def test_driver_edges_scale_with_load(drivers_tt):
    # an RC edge: twice the load takes about twice the 20 to 80 % time, and buf_8 into 1 pF is
    # buf_16 into 2 pF
    tphl, tplh, rise, fall = drivers_tt["sg13g2_buf_16", 2000]
    _, _, rise_half, fall_half = drivers_tt["sg13g2_buf_16", 1000]
    assert 1.7 < rise / rise_half < 2.3
    assert 1.7 < fall / fall_half < 2.3
    assert drivers_tt["sg13g2_buf_8", 1000][2] == pytest.approx(drivers_tt["sg13g2_buf_16", 2000][2], rel=0.05)


def test_driver_delays_follow_their_own_edges(drivers_tt):
    # every delay grows with the load on both edges, and the delay gates are ordered sd1, sd2, sd3;
    # a buffer's pull-up is the weaker, so into 2 pF its rising edge is the later and the slower
    tphl, tplh, rise, fall = drivers_tt["sg13g2_buf_16", 2000]
    assert tplh > tphl and rise > 1.2 * fall
    for cell in gmid.DRIVERS:
        for edge in (0, 1):
            delays = [drivers_tt[cell, load][edge] for load in gmid.DRIVER_LOADS_FF]
            assert delays == sorted(delays) and delays[0] > 0
    gates = [drivers_tt[cell, None][0] for cell in gmid.DELAY_GATES]
    assert gates == sorted(gates)
    assert 1.7 < gates[2] / gates[0] < 2.5


@pytest.mark.parametrize("text", ["0 1e-10 2e-10 3e-11\n", "0 1e-10 2e-10 3e-11 4e-11\n"])
def test_driver_reader_refuses_a_garbled_or_short_file(text, tmp_path, monkeypatch):
    def written(deck, workdir):
        (workdir / "drivers.txt").write_text(text)
    monkeypatch.setattr(gmid, "run_ngspice", written)
    with pytest.raises(RuntimeError):
        gmid.driver_delays("tt_1p20V_27C", tmp_path)
