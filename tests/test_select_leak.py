# ==============================================================================
# test_select_leak.py               Tests of the selection leakage measure
# ==============================================================================

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from test_vtoi_benches import simulate  # noqa: E402

UNITS = {"lo": 0.25e-6, "mid": 2.5e-6, "hi": 25e-6}


def stand_in(leaks=None, master=2.5e-6, drop=None):
    """Held nodes drawing known currents; leaks maps a source name to amperes."""
    leaks = leaks or {}
    lines = ["vhold hold 0 0.15", "vgate gate 0 0.3",
             "vrep rep 0 0.2", f"rrep rep 0 {0.2 / master}"]
    names = [(f"vn_{r}{n}", "hold") for r in UNITS for n in range(4)]
    names += [(f"v{kind}_{r}", "gate") for r in UNITS for kind in "gc"]
    for name, level in names:
        if name == drop:
            continue
        current = leaks.get(name, 1e-15)
        volts = 0.15 if level == "hold" else 0.3
        lines += [f"{name} {level} n_{name} 0", f"r_{name} n_{name} 0 {volts / current}"]
    return "\n".join(lines) + "\n"


def run(tmp_path, netlist):
    return simulate(tmp_path, netlist, "select_leak.sp")


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_middle_node_leak_in_percent_of_its_range(tmp_path):
    figures, log = run(tmp_path, stand_in({"vn_lo2": 0.5e-9}))
    assert figures["select_leak_pct"] == pytest.approx(0.2, rel=1e-3), log


def test_generator_line_in_percent_of_its_m2(tmp_path):
    # 0.5 nA against Iu/4 = 62.5 nA on the 0.25 uA range
    figures, log = run(tmp_path, stand_in({"vc_lo": 0.5e-9}))
    assert figures["select_leak_pct"] == pytest.approx(0.8, rel=1e-3), log


def test_scaled_by_the_master_current_of_the_corner(tmp_path):
    figures, log = run(tmp_path, stand_in({"vn_mid1": 5e-9}, master=5e-6))
    assert figures["select_leak_pct"] == pytest.approx(0.1, rel=1e-3), log


@pytest.mark.parametrize("leaks", [{"vn_hi3": 50e-9, "vg_lo": 0.1e-9},
                                   {"vn_hi3": 0.1e-9 * 100, "vg_lo": 0.5e-9}])
def test_worst_node_in_either_order(tmp_path, leaks):
    expected = max(100 * leaks["vn_hi3"] / 25e-6, 100 * leaks["vg_lo"] / (0.25e-6 / 4))
    figures, log = run(tmp_path, stand_in(leaks))
    assert figures["select_leak_pct"] == pytest.approx(expected, rel=1e-3), log


# ------------------------------------------------------------------------------
# Failing cases
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("drop", ["vn_mid0", "vg_hi", "vrep"])
def test_missing_source_fails(tmp_path, drop):
    netlist = stand_in(drop=drop)
    if drop == "vrep":
        netlist = netlist.replace("vrep rep 0 0.2\n", "")
    figures, log = run(tmp_path, netlist)
    assert figures.get("select_leak_pct", 1000) >= 1000, log
