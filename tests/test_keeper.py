import os

import pytest

from measure import keeper, waves, word

CASES = os.path.join(os.path.dirname(__file__), "cases")


def measure(name):
    return keeper.figures(waves.load(os.path.join(CASES, name)))


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_known_charges():
    result = measure("keeper_known.dat")
    # 0.5 uA from PRE falling to MISS rising, 1.6 ns and 1.2 ns, against 20 uA for 1 ns
    assert result["keeper_four_sml_fc"] == pytest.approx(0.8, abs=0.005)
    assert result["keeper_all_bits_fc"] == pytest.approx(0.6, abs=0.005)
    assert result["supply_four_sml_fc"] == pytest.approx(0.4, abs=0.005)
    assert result["refill_four_sml_fc"] == pytest.approx(20.0, abs=0.05)
    assert result["window_four_sml_ns"] == pytest.approx(1.6, abs=0.002)
    assert result["keeper_share_pct"] == pytest.approx(4.0, abs=0.02)


@pytest.mark.parametrize("name", ["keeper_first.dat", "keeper_second.dat"])
def test_worst_of_in_both_orders(name):
    assert measure(name)["keeper_share_pct"] == pytest.approx(6.0, abs=0.02)


def test_miss_that_never_rises_fails():
    with pytest.raises(keeper.ProbeError):
        measure("keeper_no_miss.dat")


def test_garbled_data_fails():
    with pytest.raises(waves.WaveError):
        measure("keeper_garbled.dat")


def test_missing_data_fails():
    with pytest.raises(waves.WaveError):
        measure("keeper_absent.dat")


def test_probe_sources_sit_in_the_keeper_and_precharge_leads():
    cells = keeper.probe_cells(read("keeper_cells.spice"))
    assert "XMP PRECHARGE_MML PREB VDD VDD" in cells
    assert "XMK1 K1 MISS KEEPER_VDD VDD" in cells
    assert "XMK2 KEEPER_MML MISS K1 VDD" in cells
    for source in ("vkeeper KEEPER_MML MML 0", "vsupply VDD KEEPER_VDD 0", "vprecharge PRECHARGE_MML MML 0"):
        assert source in cells
    # the other cells are left alone
    assert "XMP FML PREB VDD VDD" in cells


def test_a_keeper_of_one_device_per_end_is_required():
    with pytest.raises(keeper.ProbeError):
        keeper.probe_cells(read("keeper_cells_short.spice"))


def test_cells_without_mml_pre_fail():
    with pytest.raises(keeper.ProbeError):
        keeper.probe_cells(read("keeper_deck.sp"))


def test_probe_deck_keeps_the_bench_transient():
    deck = keeper.probe_deck(read("keeper_deck.sp"))
    assert "tran 20p 113n 0 200p uic" in deck
    assert f"wrdata {keeper.DATA} v(pre)" in deck
    assert keeper.KEEPER in deck and keeper.PRECHARGE in deck
    assert deck.count(".control") == 1


def test_deck_without_control_fails():
    with pytest.raises(keeper.ProbeError):
        keeper.probe_deck(read("keeper_cells.spice"))


def test_all_miss_cases_are_in_the_word_bench():
    assert set(keeper.ALL_MISS) <= {name for name, _ in word.CASES}
