# ==============================================================================
# test_select_leak.py               Tests of the selection leakage measure
# ==============================================================================

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from test_vtoi_benches import simulate  # noqa: E402

UNITS = {"lo": 0.25e-6, "mid": 2.5e-6, "hi": 25e-6}


def stand_in(leaks=None, junction=0.0, master=2.5e-6, drop=None):
    """Held nodes drawing known currents. Every source of the nominal copy
    draws its leak from 'leaks' plus a junction current that the overdriven
    copy draws as well."""
    leaks = leaks or {}
    lines = ["vhold hold 0 0.15", "vgate gate 0 0.3", "vrep rep 0 0.2", f"rrep rep 0 {0.2 / master}"]
    names = [(f"v{bank}n_{r}{n}", "hold") for bank in ("", "p") for r in UNITS for n in range(4)]
    names += [(f"v{kind}_{r}", "gate") for r in UNITS for kind in ("g", "c", "pg", "pc")]
    for name, level in names:
        volts = 0.15 if level == "hold" else 0.3
        stem, tail = name.split("_")
        for copy, current in ((name, leaks.get(name, 0.0) + junction), (f"{stem}o_{tail}", junction)):
            if copy == drop:
                continue
            lines += [f"{copy} {level} n_{copy} 0", f"r_{copy} n_{copy} 0 {volts / max(current, 1e-15)}"]
    return "\n".join(lines) + "\n"


def run(tmp_path, netlist):
    return simulate(tmp_path, netlist, "select_leak.sp")


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_middle_node_leak_in_percent_of_its_range(tmp_path):
    figures, log = run(tmp_path, stand_in({"vn_lo2": 0.5e-9}))
    assert figures["select_leak_pct"] == pytest.approx(0.2, rel=1e-3), log


def test_junction_current_of_both_copies_cancels(tmp_path):
    figures, log = run(tmp_path, stand_in({"vn_lo2": 0.5e-9}, junction=2e-9))
    assert figures["select_leak_pct"] == pytest.approx(0.2, rel=1e-3), log


def test_generator_line_in_percent_of_its_m2(tmp_path):
    # 0.5 nA against Iu/4 = 62.5 nA on the 0.25 uA range
    figures, log = run(tmp_path, stand_in({"vc_lo": 0.5e-9}))
    assert figures["select_leak_pct"] == pytest.approx(0.8, rel=1e-3), log


@pytest.mark.parametrize("name, leak, expected", [("vpn_hi0", 30e-9, 0.12), ("vpg_mid", 2e-9, 0.32)])
def test_source_side_counts(tmp_path, name, leak, expected):
    # 30 nA against 25 uA, and 2 nA against Iu/4 = 625 nA
    figures, log = run(tmp_path, stand_in({name: leak}))
    assert figures["select_leak_pct"] == pytest.approx(expected, rel=1e-3), log


def test_scaled_by_the_master_current_of_the_corner(tmp_path):
    figures, log = run(tmp_path, stand_in({"vn_mid1": 5e-9}, master=5e-6))
    assert figures["select_leak_pct"] == pytest.approx(0.1, rel=1e-3), log


@pytest.mark.parametrize("leaks", [{"vn_hi3": 50e-9, "vg_lo": 0.1e-9},
                                   {"vn_hi3": 10e-9, "vg_lo": 0.5e-9}])
def test_worst_node_in_either_order(tmp_path, leaks):
    expected = max(100 * leaks["vn_hi3"] / 25e-6, 100 * leaks["vg_lo"] / (0.25e-6 / 4))
    figures, log = run(tmp_path, stand_in(leaks))
    assert figures["select_leak_pct"] == pytest.approx(expected, rel=1e-3), log


# ------------------------------------------------------------------------------
# Failing cases
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("drop", ["vn_mid0", "vno_mid0", "vg_hi", "vpn_lo3", "vpco_mid", "vrep"])
def test_missing_source_fails(tmp_path, drop):
    netlist = stand_in(drop=drop)
    if drop == "vrep":
        netlist = netlist.replace("vrep rep 0 0.2\n", "")
    figures, log = run(tmp_path, netlist)
    assert figures.get("select_leak_pct", 1000) >= 1000, log


# ------------------------------------------------------------------------------
# Generated deck
# ------------------------------------------------------------------------------
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import select_leak_deck  # noqa: E402


def test_committed_deck_is_the_generators_output():
    committed = (pathlib.Path(__file__).resolve().parents[1] / "benches/select_leak.sp").read_text()
    assert committed == select_leak_deck.deck()


def test_second_copy_overdrives_only_the_selected_gates():
    block = select_leak_deck.copy_block("mid", "o")
    assert "xbanko_mid vdd 0 0 pos 0 0 neg 0\n" in block
    assert "xsbanko_mid vdd 0 0 pos 0 vdd pos vdd\n" in block
    assert "xgeno_mid 0 vdd neg vdd " in block
    assert "xpgeno_mid vdd 0 0 pos 0 " in block
    nominal = select_leak_deck.copy_block("mid", "")
    assert "xbank_mid vdd 0 0 vdd 0 0 neg 0\n" in nominal
    assert "xgen_mid 0 vdd 0 vdd " in nominal
