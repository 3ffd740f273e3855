# ==============================================================================
# test_figures.py               Known answers for the bench figures
# ==============================================================================
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import figures  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


# ------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------
def write_wrdata(path, scale, columns):
    table = np.column_stack([value for column in columns for value in (scale, column)])
    np.savetxt(path, table)
    return path


def function_waves(error=0.0, unit=1.0, off=0.0, worst=None, master=2.5e-6):
    """Each output carries unit times its range; output 'worst' loses 'error'
    (a fraction) near the rail."""
    time = np.linspace(0, 980e-6, 4000)
    waves = {}
    for name in figures.OUTPUTS:
        wave = np.full_like(time, off)
        for reads in figures.PHASES.values():
            start = reads["a"] - 60e-6
            held = unit * reads["unit"]
            wave[(time >= start) & (time <= reads["near"] + 3e-6)] = held
            if name == worst:
                near = (time > reads["b"] + 5e-6) & (time <= reads["near"] + 3e-6)
                wave[near] = held * (1 - error)
        waves[name] = figures.SIGNS[name] * wave
    waves["replica"] = -np.full_like(time, master)
    return time, waves


def test_function_known_answer():
    time, waves = function_waves(error=0.02, worst="sink2")
    result = figures.function_figures(time, waves)
    assert result["err_pct"] == pytest.approx(2.0, rel=1e-3)
    assert result["unit_err_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["range_ratio"] == pytest.approx(100.0, rel=1e-9)
    assert result["track_pct"] == pytest.approx(0.0, abs=1e-9)


def test_function_sign_of_sinks_and_sources():
    # a source wired with the sink sign reads negative current and must fail
    time, waves = function_waves()
    waves["source1"] = -waves["source1"]
    with pytest.raises(figures.FigureError):
        figures.function_figures(time, waves)


def test_function_unit_error_and_tracking():
    time, waves = function_waves(unit=1.04, master=2.5e-6 * 1.04)
    result = figures.function_figures(time, waves)
    assert result["unit_err_pct"] == pytest.approx(4.0, rel=1e-3)
    assert result["track_pct"] == pytest.approx(0.0, abs=1e-6)

    time, waves = function_waves(unit=1.0, master=5e-6)
    assert figures.function_figures(time, waves)["track_pct"] == pytest.approx(50.0, rel=1e-3)


def test_function_off_current_in_nanoamps():
    time, waves = function_waves(off=1.5e-9)
    assert figures.function_figures(time, waves)["off_na"] == pytest.approx(1.5, rel=1e-6)


def test_function_worst_error_in_either_order():
    for worst in ("sink0", "source3"):
        time, waves = function_waves(error=0.015, worst=worst)
        assert figures.function_figures(time, waves)["err_pct"] == pytest.approx(1.5, rel=1e-3)


def test_range_ratio_picks_the_farthest_from_100():
    time, waves = function_waves()
    high = figures.PHASES["high"]
    for name, factor in (("sink1", 1.02), ("source2", 0.95)):
        window = (time >= high["a"] - 60e-6) & (time <= high["near"] + 3e-6)
        waves[name] = np.where(window, waves[name] * factor, waves[name])
    assert figures.function_figures(time, waves)["range_ratio"] == pytest.approx(95.0, rel=1e-6)


def test_function_run_too_short_fails():
    time, waves = function_waves()
    keep = time < 500e-6
    with pytest.raises(figures.FigureError):
        figures.function_figures(time[keep], {k: v[keep] for k, v in waves.items()})


# ------------------------------------------------------------------------------
# Compliance
# ------------------------------------------------------------------------------
def knee_current(distance, knee, held=25e-6, slope=0.0):
    """Flat at 'held' above the knee, falling linearly to zero at the rail."""
    current = held * (1 + slope * (distance - 0.6))
    return np.where(distance >= knee, current, current * distance / knee)


def compliance_waves(sink_knees, source_knees, rout=None):
    distance = np.arange(0.02, 0.8001, 0.0025)
    waves = {}
    slope = 0.0 if rout is None else 1 / (rout * 25e-6)
    for n, knee in enumerate(sink_knees):
        waves[f"sink{n}"] = -knee_current(distance, knee, slope=slope)
    for n, knee in enumerate(source_knees):
        waves[f"source{n}"] = knee_current(distance, knee)
    return distance, waves


def test_compliance_known_answer():
    distance, waves = compliance_waves([0.20, 0.25, 0.22, 0.21], [0.18, 0.18, 0.19, 0.18])
    result = figures.compliance_figures(distance, waves, 1.2)
    # the current is 1% low at 0.99 of the knee
    assert result["sink_mv"] == pytest.approx(247.5, abs=2.5)
    assert result["source_mv"] == pytest.approx(188.0, abs=2.5)


def test_compliance_worst_in_either_order():
    a = figures.compliance_figures(*compliance_waves([0.28, 0.2, 0.2, 0.2], [0.2] * 4), 1.2)
    b = figures.compliance_figures(*compliance_waves([0.2, 0.2, 0.2, 0.28], [0.2] * 4), 1.2)
    assert a["sink_mv"] == b["sink_mv"] == pytest.approx(277.2, abs=2.5)


def test_output_resistance_known_answer():
    distance, waves = compliance_waves([0.2] * 4, [0.2] * 4, rout=4e6)
    result = figures.compliance_figures(distance, waves, 1.2)
    assert result["sink_rout_mohm"] == pytest.approx(4.0, rel=1e-3)


def test_slope_counts_against_compliance():
    # 1 Mohm at 25 uA: 1% is 0.25 V below mid-rail, so 0.35 V from the rail
    distance, waves = compliance_waves([0.1] * 4, [0.1] * 4, rout=1e6)
    result = figures.compliance_figures(distance, waves, 1.2)
    assert result["sink_mv"] == pytest.approx(350, abs=2.5)


def test_sweep_that_misses_the_rail_fails():
    distance, waves = compliance_waves([0.2] * 4, [0.2] * 4)
    keep = distance > 0.3
    with pytest.raises(figures.FigureError):
        figures.compliance_figures(distance[keep], {k: v[keep] for k, v in waves.items()}, 1.2)


# ------------------------------------------------------------------------------
# Idle pins
# ------------------------------------------------------------------------------
def idle_waves(leaks, conductance=0.0, pin="sink0"):
    """Constant leakage per pin, and a conductance on one pin."""
    distance = np.arange(0.02, 0.8001, 0.0025)
    waves = {}
    for name, leak in zip(figures.OUTPUTS, leaks):
        extra = conductance * (0.6 - distance) if name == pin else np.zeros_like(distance)
        waves[name] = figures.SIGNS[name] * (leak + extra)
    return distance, waves


def test_idle_known_answer():
    # 5 nS over the 0.35 V from mid-rail to 0.25 V is 1.75 nA of change
    distance, waves = idle_waves([0.2e-9] * 8, conductance=5e-9)
    result = figures.idle_figures(distance, waves, 1.2)
    assert result["idle_change_na"] == pytest.approx(1.75, rel=1e-3)
    assert result["idle_pin_na"] == pytest.approx(1.95, rel=1e-3)


def test_idle_constant_leak_is_no_change():
    distance, waves = idle_waves([3e-9, 1e-9, 0, 0, 4e-9, 0, 0, 2e-9])
    result = figures.idle_figures(distance, waves, 1.2)
    assert result["idle_change_na"] == pytest.approx(0, abs=1e-9)
    assert result["idle_pin_na"] == pytest.approx(4.0, rel=1e-6)


def test_idle_worst_pin_in_either_order():
    distance, forward = idle_waves([0.0] * 8, conductance=2e-9, pin="sink0")
    _, backward = idle_waves([0.0] * 8, conductance=2e-9, pin="source3")
    a = figures.idle_figures(distance, forward, 1.2)
    b = figures.idle_figures(distance, backward, 1.2)
    assert a["idle_change_na"] == b["idle_change_na"] == pytest.approx(0.7, rel=1e-3)


def test_idle_sweep_short_of_the_band_fails():
    distance, waves = idle_waves([0.0] * 8)
    keep = distance > 0.3
    with pytest.raises(figures.FigureError):
        figures.idle_figures(distance[keep], {k: v[keep] for k, v in waves.items()}, 1.2)


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------
def test_round_trip_through_a_file(tmp_path):
    distance, waves = compliance_waves([0.2] * 4, [0.2] * 4)
    columns = [waves[name] for name in figures.OUTPUTS] + [np.full_like(distance, 1.2)]
    path = write_wrdata(tmp_path / "compliance.txt", distance, columns)
    assert figures.main(["compliance", str(path)]) == 0


def test_idle_round_trip_through_a_file(tmp_path):
    distance, waves = idle_waves([0.0] * 8, conductance=5e-9)
    columns = [waves[name] for name in figures.OUTPUTS] + [np.full_like(distance, 1.2)]
    write_wrdata(tmp_path / "compliance.txt", distance, columns)
    assert figures.main(["idle", str(tmp_path / "compliance.txt")]) == 0
    assert figures.main(["idle", str(tmp_path / "none.txt")]) == 1


def test_missing_file_fails(tmp_path):
    assert figures.main(["function", str(tmp_path / "none.txt")]) == 1


def test_garbled_file_fails():
    assert figures.main(["function", str(CASES / "garbled_function.txt")]) == 1


def test_wrong_column_count_fails(tmp_path):
    path = write_wrdata(tmp_path / "short.txt", np.linspace(0, 1, 20), [np.zeros(20)] * 3)
    assert figures.main(["compliance", str(path)]) == 1


def test_unknown_kind_fails():
    assert figures.main(["noise"]) == 2


def test_falling_ramp_is_read_from_its_low_end(tmp_path):
    distance = np.linspace(0.8, 0.02, 50)
    table = np.column_stack([distance, 2 * distance])
    (tmp_path / "ramp.txt").write_text("\n".join(f"{a} {b}" for a, b in table))
    scale, waves = figures.read_wrdata(tmp_path / "ramp.txt", ["x"])
    assert scale[0] == pytest.approx(0.02) and scale[-1] == pytest.approx(0.8)
    assert waves["x"][0] == pytest.approx(0.04)
