# ==============================================================================
# test_booster_offset.py            Known answers for the offset split
# ==============================================================================
import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import booster_offset  # noqa: E402


def points(pair=(10e-6, 0.1e-6), sinks=(2e-6, 0.15e-6), mirror=(1e-6, 0.05e-6)):
    return {"xmsh": pair, "xmn1": sinks, "xmp1": mirror}


def test_input_pair_threshold_term_known_answer():
    # 2.2 mV um over 8 um, times sqrt 2, with no current-factor term
    sigma = booster_offset.pair_sigma("pmos", 16.0, 4.0, 10e-6, 0.0, 10e-6)
    assert sigma == pytest.approx(math.sqrt(2) * 2.2e-3 / 8, rel=1e-9)


def test_current_factor_term_is_referred_through_the_input_gm():
    # 0.5% um over 5 um of a 1 uA device, through 10 uS
    sigma = booster_offset.pair_sigma("nmos", 1.0, 25.0, 0.0, 1e-6, 10e-6)
    assert sigma == pytest.approx(math.sqrt(2) * 0.001 * 1e-6 / 10e-6, rel=1e-9)


def test_halving_the_input_gm_doubles_the_other_pairs():
    parts, _ = booster_offset.split(points(pair=(10e-6, 0.0)))
    slower, _ = booster_offset.split(points(pair=(5e-6, 0.0)))
    assert slower["folding sinks"] == pytest.approx(2 * parts["folding sinks"], rel=1e-9)
    assert slower["input pair"] == pytest.approx(parts["input pair"], rel=1e-9)


def test_total_is_the_root_sum_of_squares():
    parts, total = booster_offset.split(points())
    assert total == pytest.approx(math.sqrt(sum(v * v for v in parts.values())), rel=1e-12)
    assert total > max(parts.values())


def test_missing_device_fails():
    incomplete = points()
    del incomplete["xmn1"]
    with pytest.raises(booster_offset.OffsetError):
        booster_offset.split(incomplete)


def test_garbled_log_reads_no_points():
    assert booster_offset.read_points("Error: unknown subckt\n@n.xdut.xmsh.nsg13_lv_pmos[gm] = x") == {}
    log = ("@n.xdut.xmsh.nsg13_lv_pmos[gm] = 1.0e-05\n@n.xdut.xmsh.nsg13_lv_pmos[ids] = -1.0e-07\n")
    assert booster_offset.read_points(log) == {"xmsh": (1e-05, 1e-07)}
