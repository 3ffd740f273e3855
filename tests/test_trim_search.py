# ==============================================================================
# test_trim_search.py           Known answers for the trim search
# ==============================================================================
import json
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import trim_search as search  # noqa: E402


# ------------------------------------------------------------------------------
# Code picking
# ------------------------------------------------------------------------------
def test_estimate_code_known_answers():
    # 1 uA at code 0, 1.16 uA at 16 and 1.31 uA at 31: 10 nA a step
    readings = (1.0, 1.16, 1.31)
    assert search.estimate_code(1.16, *readings) == 16
    assert search.estimate_code(1.0, *readings) == 0
    assert search.estimate_code(1.31, *readings) == 31
    assert search.estimate_code(1.2, *readings) == 20
    assert search.estimate_code(1.104, *readings) == 10
    # each half of the span takes its own step
    assert search.estimate_code(1.16 + 0.15 / 15 * 3, 1.0, 1.16, 1.16 + 0.15) == 19
    assert search.estimate_code(1.16 - 0.32 / 16 * 3, 1.16 - 0.32, 1.16, 1.31) == 13


def test_estimate_code_held_to_the_span():
    assert search.estimate_code(0.5, 1.0, 1.16, 1.31) == 0
    assert search.estimate_code(2.0, 1.0, 1.16, 1.31) == 31


@pytest.mark.parametrize("readings", [
    (1.0, 1.16, float("nan"), 1.31), (1.0, 1.31, 1.16, 1.0), (1.0, 1.16, 1.16, 1.31), (1.0, "1.0", 1.16, 1.31),
    (None, 1.0, 1.16, 1.31)])
def test_estimate_code_garbled_fails(readings):
    with pytest.raises(search.SearchError):
        search.estimate_code(*readings)


def test_trial_codes():
    assert search.trial_codes(16) == [15, 16, 17]
    assert search.trial_codes(0) == [0, 0, 1]
    assert search.trial_codes(31) == [30, 31, 31]


def test_best_trial_both_orders_and_ties():
    codes, readings = [15, 16, 17], [0.99, 1.0, 1.01]
    assert search.best_trial(1.003, codes, readings) == (16, 1.0)
    assert search.best_trial(1.003, codes[::-1], readings[::-1]) == (16, 1.0)
    assert search.best_trial(1.008, codes, readings) == (17, 1.01)
    assert search.best_trial(1.008, codes[::-1], readings[::-1]) == (17, 1.01)
    # halfway between two codes the lower one wins, whichever comes first
    assert search.best_trial(0.995, codes, readings)[0] == 15
    assert search.best_trial(0.995, codes[::-1], readings[::-1])[0] == 15


def test_best_trial_garbled_fails():
    with pytest.raises(search.SearchError):
        search.best_trial(1.0, [15, 16], [1.0])
    with pytest.raises(search.SearchError):
        search.best_trial(1.0, [15, 16, 17], [1.0, float("nan"), 1.1])
    with pytest.raises(search.SearchError):
        search.best_trial(1.0, [], [])


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def test_spread_pct_both_orders():
    assert search.spread_pct([1.01, 1.0, 1.0, 0.99]) == pytest.approx(2.0)
    assert search.spread_pct([0.99, 1.0, 1.0, 1.01]) == pytest.approx(-2.0)
    assert search.spread_pct([2.5e-6, 2.49e-6, 2.51e-6, 2.5e-6]) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("currents", [[1.0], [1.0, 0.0, 1.0, 1.0], [1.0, -1.0], [1.0, float("nan")]])
def test_spread_pct_garbled_fails(currents):
    with pytest.raises(search.SearchError):
        search.spread_pct(currents)


def test_out_of_span_counts_ends_only():
    targets = [1.0] * 4
    steps = [0.01] * 4
    # at code 0 and still 2 steps low; at 31 within half a step; at 16 far off but not at an end; at 0 too high
    codes = [0, 31, 16, 0]
    currents = [0.98, 1.004, 0.9, 1.02]
    assert search.out_of_span(codes, currents, targets, steps) == 2
    assert search.out_of_span(codes[::-1], currents[::-1], targets, steps) == 2
    assert search.out_of_span([31, 31], [1.006, 0.994], [1.0, 1.0], [0.01, 0.01]) == 2
    assert search.out_of_span([31, 31], [1.004, 0.996], [1.0, 1.0], [0.01, 0.01]) == 0


@pytest.mark.parametrize("arguments", [
    ([0, 31], [1.0], [1.0, 1.0], [0.01, 0.01]), ([40], [1.0], [1.0], [0.01]), ([0], [1.0], [1.0], [0.0]),
    ([-1], [1.0], [1.0], [0.01])])
def test_out_of_span_garbled_fails(arguments):
    with pytest.raises(search.SearchError):
        search.out_of_span(*arguments)


def test_mean_step():
    assert search.mean_step(1.0, 1.31, 1.16) == pytest.approx(0.01 / 1.16)


# ------------------------------------------------------------------------------
# Readings
# ------------------------------------------------------------------------------
def figures_of(rows):
    figures = {}
    for dwell, row in enumerate(rows):
        for output, current in enumerate(row):
            sign = -1 if output < 4 else 1
            figures[f"i{output}_{dwell}a"] = sign * current
            figures[f"i{output}_{dwell}b"] = sign * current
    return figures


def test_dwell_readings_magnitudes():
    rows = [[2.5e-6 + 1e-9 * output for output in range(8)], [2.4e-6] * 8]
    readings = search.dwell_readings(figures_of(rows), 2)
    assert len(readings) == 2
    for found, written in zip(readings, rows):
        assert found == pytest.approx(written)


def test_dwell_readings_unsettled_missing_or_zero_fails():
    rows = [[2.5e-6] * 8]
    moving = figures_of(rows)
    moving["i5_0a"] = 2.5e-6 * (1 - 0.0005)
    with pytest.raises(search.SearchError):
        search.dwell_readings(moving, 1)
    missing = figures_of(rows)
    del missing["i3_0b"]
    with pytest.raises(search.SearchError):
        search.dwell_readings(missing, 1)
    dead = figures_of([[2.5e-6] * 7 + [0.0]])
    with pytest.raises(search.SearchError):
        search.dwell_readings(dead, 1)


def test_first_and_second_pass():
    middle = [1.00, 1.01, 0.99, 1.00, 2.00, 2.02, 1.98, 2.00]
    low = [value * 0.966 for value in middle]
    high = [value * 1.032 for value in middle]
    targets, steps, codes = search.first_pass([middle, low, high])
    assert targets == pytest.approx([1.0] * 4 + [2.0] * 4)
    assert steps[1] == pytest.approx(1.01 * 0.066 / 31)
    # output 1 is 1% high, about 4.7 steps of 0.2125%
    assert codes == [16, 11, 21, 16, 16, 11, 21, 16]
    trials = [[value - 0.002, value, value + 0.002] for value in targets]
    rows = [[trial[index] for trial in trials] for index in range(3)]
    best, currents = search.second_pass(targets, codes, rows)
    assert best == codes and currents == pytest.approx(targets)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
CORE_PORTS = len(re.search(r"\.subckt essmir_core(.*?)\n(?!\+)", (ROOT / "spice" / "essmir_core.spice").read_text(),
                           re.S).group(1).replace("+", " ").split())


def corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=1.2\n")
    return {"name": "tt", "header": str(header), "netlist": str(tmp_path / "cells.spice"), "vdd": 1.2, "temp": 27.0,
            "seed": "1", "folder": str(tmp_path)}


def test_search_deck_drives_every_trim_input(tmp_path):
    schedule = [[16] * 8, [0] * 8, [31] * 8]
    deck, names = search.search_deck(corner(tmp_path), "title", schedule, 40e-6)
    assert deck.startswith("title\n")
    lines = deck.splitlines()
    xdut = " ".join(line.lstrip("+") for line in lines[next(i for i, l in enumerate(lines) if l.startswith("xdut")):][:3])
    assert len(xdut.split()) - 2 == CORE_PORTS
    assert len([line for line in lines if line.startswith("vtr")]) == 40
    # sink bit 4 is high at 16 and low at 0; source bit 4 is the other way round
    sink = next(line for line in lines if line.startswith("vtr0_4 "))
    assert "10u {1*vdd} 80u {1*vdd} 80.1u {0*vdd} 120u {0*vdd} 120.1u {1*vdd}" in sink
    source = next(line for line in lines if line.startswith("vtr7_4 "))
    assert "10u {0*vdd} 80u {0*vdd} 80.1u {1*vdd} 120u {1*vdd} 120.1u {0*vdd}" in source
    assert "rtr7_4 tdrv7_4 tsrcb19 1k" in deck and "rtr1_0 tdrv1_0 tsnk5 1k" in deck
    # two readings at the end of each dwell
    assert len(names) == 3 * 8 * 2
    assert "meas tran i6_2b find i(vsrc2) at=160u" in deck and "meas tran i6_2a find i(vsrc2) at=155u" in deck
    assert "tran 0.2u 160u 0 0.2u" in deck


# ------------------------------------------------------------------------------
# Search from earlier logs
# ------------------------------------------------------------------------------
MIDDLE = [2.45e-6, 2.46e-6, 2.43e-6, 2.45e-6, 2.59e-6, 2.58e-6, 2.60e-6, 2.58e-6]
STEP = 0.00215


def current(output, code):
    return MIDDLE[output] * (1 + STEP * (code - 16))


def write_log(path, schedule, shift=0.0):
    lines = []
    for dwell, codes in enumerate(schedule):
        for output, code in enumerate(codes):
            sign = -1 if output < 4 else 1
            value = sign * current(output, code) * (1 + (shift if dwell == 0 else 0))
            lines += [f"i{output}_{dwell}a = {value:.7e}", f"i{output}_{dwell}b = {value:.7e}"]
    path.write_text("\n".join(lines) + "\n")


def searched(tmp_path, shift=0.0):
    write_log(tmp_path / "trim_first.log", [[16] * 8, [0] * 8, [31] * 8])
    targets = [sum(MIDDLE[:4]) / 4] * 4 + [sum(MIDDLE[4:]) / 4] * 4
    estimates = [round(16 + (target / MIDDLE[output] - 1) / STEP) for output, target in enumerate(targets)]
    trials = [search.trial_codes(code) for code in estimates]
    write_log(tmp_path / "trim_second.log",
              [[16] * 8] + [[trials[output][index] for output in range(8)] for index in range(3)], shift)
    return search.run(corner(tmp_path), tmp_path, simulate=False), estimates


def test_run_from_logs(tmp_path):
    figures, estimates = searched(tmp_path)
    assert [figures[f"code{output}"] for output in range(8)] == estimates
    sink = [current(output, estimates[output]) for output in range(4)]
    assert figures["sink_pct"] == pytest.approx(100 * (sink[0] - sink[3]) / (sum(sink) / 4), rel=1e-4)
    assert figures["sink_untrimmed_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["source_untrimmed_pct"] == pytest.approx(100 * 0.01 / 2.5875, rel=1e-4)
    assert figures["source_lsb_pct"] == pytest.approx(100 * STEP, rel=1e-4)
    assert figures["out_of_span"] == 0
    assert abs(figures["source_pct"]) < 100 * STEP


def test_run_fails_on_another_draw(tmp_path):
    with pytest.raises(search.SearchError):
        searched(tmp_path, shift=1e-4)


def test_command_line_failures(tmp_path, monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                 "SIGNOFF_SEED", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert search.main([]) == 1
    assert search.main(["--refit", str(tmp_path)]) == 1
    (tmp_path / "corner.json").write_text(json.dumps(corner(tmp_path)))
    assert search.main(["--refit", str(tmp_path)]) == 1
    (tmp_path / "trim_first.log").write_text("i0_0a = 1.0e-0x6\n")
    assert search.main(["--refit", str(tmp_path)]) == 1
    assert search.main(["--other"]) == 2
