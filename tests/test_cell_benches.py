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


# ------------------------------------------------------------------------------
# Trim steps of the bank alone
# ------------------------------------------------------------------------------
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import trim_figures  # noqa: E402


def trim_bank(weights_by_output, base=2.4e-6, step=5.5e-9, outputs=range(4)):
    """Stand-in bank: each output sinks base plus its bit weights, in units of
    step, for every bit source driven to the supply."""
    lines = ["vdd vdd 0 1.2", "vnmid nmid 0 0.12"] + [f"vb{b} b{b} 0 0" for b in range(5)]
    for output in outputs:
        weights = weights_by_output[output]
        terms = " + ".join(f"{w * step:g}*v(b{b})/1.2" for b, w in enumerate(weights))
        lines += [f"vm{output} nmid nm{output} 0", f"bk{output} nm{output} 0 i = {base:g} + {terms}"]
    return "\n".join(lines) + "\n"


def bank_run(folder, netlist):
    """The bench's control block on a stand-in, then its post script's figures."""
    _, log = simulate(folder, netlist, "nsink_trim.sp")
    return trim_figures.bank_figures(folder), log


BINARY = (1, 2, 4, 8, 16)


def expected_trim(weights, base=2.4e-6, step=5.5e-9):
    level = {code: base + step * sum(w for b, w in enumerate(weights) if code >> b & 1) for code in range(32)}
    mean = (level[31] - level[0]) / 31
    diffs = [(level[c + 1] - level[c]) / mean - 1 for c in range(31)]
    line = [level[0] + mean * c for c in range(32)]
    return (100 * mean / level[16], max(abs(d) for d in diffs),
            max(abs(level[c] - line[c]) / mean for c in range(32)))


def test_trim_steps_known_answer(tmp_path):
    figures, log = bank_run(tmp_path, trim_bank([BINARY] * 4))
    lsb, _, _ = expected_trim(BINARY)
    assert lsb == pytest.approx(100 * 5.5e-9 / (2.4e-6 + 16 * 5.5e-9))
    assert figures["lsb_min_pct"] == pytest.approx(lsb, rel=1e-4), log
    assert figures["lsb_max_pct"] == pytest.approx(lsb, rel=1e-4), log
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-4), log
    assert figures["inl_lsb"] == pytest.approx(0, abs=1e-4), log


def test_trim_steps_doubled_bit(tmp_path):
    # bit 3 with the count of bit 4, as the planted trim fault has it
    doubled = (1, 2, 4, 16, 16)
    figures, log = bank_run(tmp_path, trim_bank([doubled] + [BINARY] * 3))
    lsb, dnl, inl = expected_trim(doubled)
    assert figures["lsb_max_pct"] == pytest.approx(lsb, rel=1e-4), log
    assert figures["lsb_min_pct"] == pytest.approx(expected_trim(BINARY)[0], rel=1e-4), log
    assert figures["dnl_lsb"] == pytest.approx(dnl, rel=1e-4), log
    assert figures["inl_lsb"] == pytest.approx(inl, rel=1e-4), log
    assert lsb > 1.2 * expected_trim(BINARY)[0]


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)])
def test_trim_steps_worst_in_both_orders(tmp_path, order):
    scales = [1.0, 1.1, 0.9, 1.05]
    weights = [tuple(scales[k] * w for w in BINARY) for k in order]
    figures, log = bank_run(tmp_path, trim_bank(weights))
    steps = [expected_trim(BINARY, step=5.5e-9 * s)[0] for s in scales]
    assert figures["lsb_min_pct"] == pytest.approx(min(steps), rel=1e-4), log
    assert figures["lsb_max_pct"] == pytest.approx(max(steps), rel=1e-4), log


def test_trim_steps_missing_output_fails(tmp_path):
    with pytest.raises(trim_figures.TrimError):
        bank_run(tmp_path, trim_bank([BINARY] * 4, outputs=range(3)))


def test_trim_steps_missing_file_fails(tmp_path):
    with pytest.raises(trim_figures.TrimError):
        trim_figures.bank_figures(tmp_path)


def test_trim_steps_wrong_codes_fail(tmp_path):
    rows = [f"code = {code}\n" + "".join(f"i{k} = 1e-6\n" for k in range(4)) for code in (16, 0, 1, 2, 4, 8, 30)]
    (tmp_path / "nsink_trim.txt").write_text("".join(rows))
    with pytest.raises(trim_figures.TrimError):
        trim_figures.bank_figures(tmp_path)


def test_trim_steps_garbled_file_fails(tmp_path):
    rows = [f"code = {code}\n" + "".join(f"i{k} = 1e-6\n" for k in range(4)) for code in (16, 0, 1, 2, 4, 8, 31)]
    (tmp_path / "nsink_trim.txt").write_text("".join(rows).replace("i2 = 1e-6", "i2 = 1e-6x", 1))
    with pytest.raises(trim_figures.TrimError):
        trim_figures.bank_figures(tmp_path)
