# ==============================================================================
# test_cell_benches.py          Known answers for the drawn-cell bench measures
# ==============================================================================
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from test_vtoi_benches import simulate as simulate_in  # noqa: E402

UT = 8.617333e-5 * 300.15


def simulate(folder, netlist, bench):
    folder.mkdir(parents=True, exist_ok=True)
    return simulate_in(folder, netlist, bench)


# ------------------------------------------------------------------------------
# Generator middle node
# ------------------------------------------------------------------------------
def middle_node(volts, node="vx_hi"):
    return f"vx {node} 0 {volts}\nbut ut 0 v = 8.617333e-5*(temper + 273.15)\n"


def test_middle_node_known_answer(tmp_path):
    figures, log = simulate(tmp_path / "a", middle_node(3.5 * UT), "nbias_cell.sp")
    assert figures["v_hi_ut"] == pytest.approx(3.5, rel=1e-3), log
    figures, log = simulate(tmp_path / "b", middle_node(7 * UT), "nbias_cell.sp")
    assert figures["v_hi_ut"] == pytest.approx(7.0, rel=1e-3), log


def test_middle_node_missing_fails(tmp_path):
    figures, _ = simulate(tmp_path, middle_node(4 * UT, node="vx_other"), "nbias_cell.sp")
    assert figures.get("v_hi_ut", -1000) <= -1000


# ------------------------------------------------------------------------------
# Off-state sink current
# ------------------------------------------------------------------------------
def pins(currents):
    """Pin currents drawn from mid-rail; a negative one flows out of the bank."""
    lines = ["vmid mid 0 0.6"]
    for n, current in enumerate(currents):
        lines += [f"vsnk{n} mid snk{n} 0", f"isnk{n} snk{n} 0 {current}"]
    return "\n".join(lines) + "\n"


def test_off_current_known_answer_in_both_orders(tmp_path):
    figures, log = simulate(tmp_path / "a", pins([2e-9, 0.5e-9, 0.1e-9, 1e-9]), "nsink_cell.sp")
    assert figures["off_na"] == pytest.approx(2.0, rel=1e-3), log
    figures, log = simulate(tmp_path / "b", pins([1e-9, 0.1e-9, 0.5e-9, 2e-9]), "nsink_cell.sp")
    assert figures["off_na"] == pytest.approx(2.0, rel=1e-3), log


def test_off_current_counts_outflow(tmp_path):
    figures, log = simulate(tmp_path, pins([1e-9, -3e-9, 0.5e-9, 1e-9]), "nsink_cell.sp")
    assert figures["off_na"] == pytest.approx(3.0, rel=1e-3), log


def test_off_current_missing_pin_fails(tmp_path):
    netlist = pins([1e-9] * 4).replace("vsnk2 mid snk2 0", "rsnk2 mid snk2 1")
    figures, _ = simulate(tmp_path, netlist, "nsink_cell.sp")
    assert figures.get("off_na", 1e9) >= 1e9
