# ==============================================================================
# test_datasheet_plots.py       Known answers for the datasheet curves
# ==============================================================================
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "doc" / "plots"))
import make_plots  # noqa: E402
from make_plots import PlotError  # noqa: E402


# ------------------------------------------------------------------------------
# Synthetic bench files
# ------------------------------------------------------------------------------
def write_wrdata(path, scale, columns):
    table = np.column_stack([value for column in columns for value in (scale, column)])
    np.savetxt(path, table)
    return path


def write_log(path, figures, noise=""):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [noise] + [f"{name} = {value}" for name, value in figures.items()]
    path.write_text("\n".join(lines) + "\nNote: Simulation executed from .control section\n")
    return path


# ------------------------------------------------------------------------------
# wrdata files
# ------------------------------------------------------------------------------
def test_wrdata_columns_in_order(tmp_path):
    scale = np.linspace(0.02, 0.8, 50)
    path = write_wrdata(tmp_path / "w.txt", scale, [scale * 2, -scale])
    read_scale, columns = make_plots.read_wrdata(path, ["a", "b"], 0.02, 0.8)
    assert np.allclose(read_scale, scale)
    assert np.allclose(columns["a"], 2 * scale)
    assert np.allclose(columns["b"], -scale)


def test_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(PlotError):
        make_plots.read_wrdata(tmp_path / "none.txt", ["a"], 0, 1)


def test_wrdata_garbled_file_fails(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0 1\n0.5 abc\n1 2\n")
    with pytest.raises(PlotError):
        make_plots.read_wrdata(path, ["a"], 0, 1, min_rows=2)


@pytest.mark.filterwarnings("ignore:loadtxt")
def test_wrdata_empty_file_fails(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("")
    with pytest.raises(PlotError):
        make_plots.read_wrdata(path, ["a"], 0, 1)


def test_wrdata_wrong_column_count_fails(tmp_path):
    scale = np.linspace(0, 1, 20)
    path = write_wrdata(tmp_path / "w.txt", scale, [scale])
    with pytest.raises(PlotError):
        make_plots.read_wrdata(path, ["a", "b"], 0, 1)


def test_wrdata_cut_short_fails(tmp_path):
    scale = np.linspace(0.02, 0.5, 50)
    path = write_wrdata(tmp_path / "w.txt", scale, [scale])
    with pytest.raises(PlotError, match="runs from"):
        make_plots.read_wrdata(path, ["a"], 0.02, 0.8)


def test_wrdata_scales_that_differ_fail(tmp_path):
    scale = np.linspace(0, 1, 20)
    table = np.column_stack([scale, scale, scale[::-1], scale])
    np.savetxt(tmp_path / "w.txt", table)
    with pytest.raises(PlotError, match="differs"):
        make_plots.read_wrdata(tmp_path / "w.txt", ["a", "b"], 0, 1)


def test_wrdata_not_a_number_fails(tmp_path):
    scale = np.linspace(0, 1, 20)
    column = scale.copy()
    column[7] = np.nan
    path = write_wrdata(tmp_path / "w.txt", scale, [column])
    with pytest.raises(PlotError):
        make_plots.read_wrdata(path, ["a"], 0, 1)


# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------
def test_figures_read_by_name(tmp_path):
    path = write_log(tmp_path / "run.log", {"b": "-2.5e-06", "a": "96.9569"},
                     noise="supply_mid          =  -9.695686e-05 from=  1.3e-04 to=  1.5e-04")
    assert make_plots.read_figures(path, ["a", "b"]) == {"a": 96.9569, "b": -2.5e-06}


def test_figures_ignore_measure_lines(tmp_path):
    path = write_log(tmp_path / "run.log", {}, noise="a          =  -9.695686e-05 from=  1.3e-04 to=  1.5e-04")
    with pytest.raises(PlotError, match="no figure a"):
        make_plots.read_figures(path, ["a"])


def test_figures_garbled_value_fails(tmp_path):
    path = write_log(tmp_path / "run.log", {"a": "nan"})
    with pytest.raises(PlotError):
        make_plots.read_figures(path, ["a"])


def test_figures_missing_log_fails(tmp_path):
    with pytest.raises(PlotError):
        make_plots.read_figures(tmp_path / "run.log", ["a"])


# ------------------------------------------------------------------------------
# Compliance curves
# ------------------------------------------------------------------------------
def compliance_file(path, sink=25e-6, source=25e-6, supply=1.2, slope=1e-6):
    distance = np.arange(0.02, 0.8 + 1e-9, 2.5e-3)
    sink_current = sink * (1 + slope * (distance - supply / 2))
    source_current = source * (1 + slope * (distance - supply / 2))
    columns = [-sink_current] * 4 + [source_current] * 4 + [np.full_like(distance, supply)]
    path.mkdir(parents=True, exist_ok=True)
    write_wrdata(path / "compliance.txt", distance, columns)
    return distance


def test_compliance_signs_and_supply(tmp_path):
    compliance_file(tmp_path, sink=25e-6, source=2.5e-6, supply=1.32)
    distance, currents, supply = make_plots.read_compliance(tmp_path)
    assert supply == pytest.approx(1.32)
    assert currents["sink0"][0] > 0 and currents["source3"][0] > 0
    assert float(np.interp(0.66, distance, currents["sink2"])) == pytest.approx(25e-6, rel=1e-9)
    assert float(np.interp(0.66, distance, currents["source1"])) == pytest.approx(2.5e-6, rel=1e-9)


def test_normalised_is_one_at_mid_rail():
    distance = np.linspace(0.02, 0.8, 313)
    current = 25e-6 * (1 + 0.02 * (distance - 0.6))
    ratio = make_plots.normalised(distance, current, 0.6)
    assert float(np.interp(0.6, distance, ratio)) == pytest.approx(1, abs=1e-12)
    assert float(np.interp(0.3, distance, ratio)) == pytest.approx(1 - 0.006, abs=1e-9)


def test_normalised_needs_current_at_mid_rail():
    distance = np.linspace(0.02, 0.8, 313)
    with pytest.raises(PlotError):
        make_plots.normalised(distance, -1e-6 * np.ones_like(distance), 0.6)


# ------------------------------------------------------------------------------
# Output resistance
# ------------------------------------------------------------------------------
def test_resistance_of_a_straight_line():
    voltage = np.arange(0.02, 0.8 + 1e-9, 2.5e-3)
    current = 25e-6 + (voltage - 0.6) / 50e6
    resistance = make_plots.output_resistance(voltage, current)
    assert np.allclose(resistance, 50e6, rtol=1e-6)


def test_resistance_keeps_its_sign():
    voltage = np.arange(0.02, 0.8 + 1e-9, 2.5e-3)
    current = 25e-6 - (voltage - 0.6) / 50e6
    resistance = make_plots.output_resistance(voltage, current)
    assert np.allclose(resistance, -50e6, rtol=1e-6)


def test_resistance_is_local():
    # I = a V^2 has dV/dI = 1/(2 a V), which a secant from the rail would halve.
    voltage = np.arange(0.02, 0.8 + 1e-9, 2.5e-3)
    current = 1e-4 * voltage**2
    resistance = make_plots.output_resistance(voltage, current)
    inner = (voltage > 0.1) & (voltage < 0.7)
    assert np.allclose(resistance[inner], 1 / (2e-4 * voltage[inner]), rtol=1e-6)


def test_resistance_of_a_flat_line_is_not_finite():
    voltage = np.linspace(0, 1, 101)
    resistance = make_plots.output_resistance(voltage, np.full_like(voltage, 1e-6))
    assert not np.any(np.abs(resistance) < 1e12)


# ------------------------------------------------------------------------------
# Temperature read-out
# ------------------------------------------------------------------------------
def temperature_file(folder, celsius):
    folder.mkdir(parents=True, exist_ok=True)
    sinks = [2.5e-6 * (1 + 2e-3 * (celsius - 27)) + 1e-9 * n for n in range(4)]
    sources = [2.4e-6 * (1 + 1e-3 * (celsius - 27))] * 4
    replica = 2.5e-6 * (1 + 2.3e-3 * (celsius - 27))
    write_wrdata(folder / "temperature.txt", celsius, sinks + sources + [replica])


def test_temperature_means_per_bank(tmp_path):
    celsius = np.array([-40, -20, 0, 27, 50, 75, 100, 125], dtype=float)
    temperature_file(tmp_path, celsius)
    read, currents = make_plots.read_temperature(tmp_path)
    assert np.array_equal(read, celsius)
    assert currents["sink"][3] == pytest.approx(2.5015e-6, rel=1e-9)
    assert currents["source"][-1] == pytest.approx(2.4e-6 * 1.098, rel=1e-9)
    assert currents["replica"][0] == pytest.approx(2.5e-6 * (1 - 0.1541), rel=1e-9)


def test_temperature_short_sweep_fails(tmp_path):
    temperature_file(tmp_path, np.array([-40, -20, 0, 27, 50, 75], dtype=float))
    with pytest.raises(PlotError):
        make_plots.read_temperature(tmp_path)


def test_temperature_missing_file_fails(tmp_path):
    with pytest.raises(PlotError):
        make_plots.read_temperature(tmp_path)


# ------------------------------------------------------------------------------
# Mismatch samples
# ------------------------------------------------------------------------------
def mismatch_folder(tmp_path, sinks, sources, sink_sigma=None, source_sigma=None):
    folder = tmp_path / "spec" / "mismatch"
    for n, (sink, source) in enumerate(zip(sinks, sources), start=1):
        write_log(folder / f"tt_sample_{n}" / "run.log", {"sink_pct": sink, "source_pct": source})
    sink_sigma = float(np.std(sinks, ddof=1)) if sink_sigma is None else sink_sigma
    source_sigma = float(np.std(sources, ddof=1)) if source_sigma is None else source_sigma
    (folder.parent / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        f'sink_mismatch,"tt, sigma of {len(sinks)} samples",{sink_sigma!r},%,schematic\n'
        f'source_mismatch,"tt, sigma of {len(sinks)} samples",{source_sigma!r},%,schematic\n')
    return folder


def test_mismatch_samples_by_bank(tmp_path):
    sinks = [0.5, -0.25, 1.0, 0.0]
    sources = [0.1, 0.2, -0.3, 0.4]
    folder = mismatch_folder(tmp_path, sinks, sources)
    values = make_plots.read_mismatch(folder, 4)
    assert list(values["sink_pct"]) == sinks
    assert list(values["source_pct"]) == sources
    assert make_plots.sigma(values["sink_pct"]) == pytest.approx(0.5543, abs=1e-4)


def test_mismatch_missing_sample_fails(tmp_path):
    folder = mismatch_folder(tmp_path, [0.5, -0.25, 1.0], [0.1, 0.2, -0.3])
    with pytest.raises(PlotError, match="3 of 4"):
        make_plots.read_mismatch(folder, 4)


def test_mismatch_failing_sample_fails(tmp_path):
    folder = mismatch_folder(tmp_path, [0.5, 999, 1.0], [0.1, 0.2, -0.3])
    with pytest.raises(PlotError, match="failing"):
        make_plots.read_mismatch(folder, 3)


def test_mismatch_sigma_must_agree_with_signoff(tmp_path):
    folder = mismatch_folder(tmp_path, [0.5, -0.25, 1.0], [0.1, 0.2, -0.3], sink_sigma=0.3125)
    with pytest.raises(PlotError, match="sink_mismatch"):
        make_plots.read_mismatch(folder, 3)


def test_mismatch_garbled_log_fails(tmp_path):
    folder = mismatch_folder(tmp_path, [0.5, -0.25, 1.0], [0.1, 0.2, -0.3])
    (folder / "tt_sample_2" / "run.log").write_text("sink_pct = 0.4\nsource_pct = abc\n")
    with pytest.raises(PlotError):
        make_plots.read_mismatch(folder, 3)


# ------------------------------------------------------------------------------
# Supply current with the range pins at mid-rail
# ------------------------------------------------------------------------------
SUPPLY = {
    "tt": {"supply_pins_mid_ua": 96.9569, "supply_pins_vss_ua": 14.049, "supply_pins_vdd_ua": 12.8361,
           "sources_pins_mid_ua": 4.86e-05, "sources_pins_vss_ua": 1.0225, "sources_pins_vdd_ua": 4.86e-05},
    "ff_hot": {"supply_pins_mid_ua": 368.03, "supply_pins_vss_ua": 31.782, "supply_pins_vdd_ua": 29.885,
               "sources_pins_mid_ua": 0.0152, "sources_pins_vss_ua": 1.7488, "sources_pins_vdd_ua": 0.0152},
}


def test_supply_figures_per_corner(tmp_path):
    for corner, figures in SUPPLY.items():
        write_log(tmp_path / corner / "run.log", figures)
    read = make_plots.read_supply(tmp_path, ["tt", "ff_hot"])
    assert read["tt"]["supply_pins_mid_ua"] == pytest.approx(96.9569)
    assert read["ff_hot"]["supply_pins_mid_ua"] == pytest.approx(368.03)


def test_supply_missing_corner_fails(tmp_path):
    write_log(tmp_path / "tt" / "run.log", SUPPLY["tt"])
    with pytest.raises(PlotError):
        make_plots.read_supply(tmp_path, ["tt", "ff_hot"])


def test_supply_missing_figure_fails(tmp_path):
    figures = dict(SUPPLY["tt"])
    del figures["supply_pins_vdd_ua"]
    write_log(tmp_path / "tt" / "run.log", figures)
    with pytest.raises(PlotError, match="supply_pins_vdd_ua"):
        make_plots.read_supply(tmp_path, ["tt"])


def test_usage_table_places_each_figure():
    text = make_plots.usage_table(SUPPLY, "abc1234")
    lines = text.splitlines()
    assert "Generated" in lines[0] and "abc1234" in lines[0]
    header = next(line for line in lines if line.startswith("Pins"))
    assert header.index("tt supply") < header.index("ff_hot supply")
    mid = next(line for line in lines if line.startswith("VDD/2")).split()
    assert mid[2:] == ["96.96", "0.00", "368.03", "0.02"]
    vss = next(line for line in lines if line.startswith("VSS")).split()
    assert vss[1] == "00" and vss[2:] == ["14.05", "1.02", "31.78", "1.75"]
    vdd = next(line for line in lines if line.startswith("VDD ")).split()
    assert vdd[1] == "11" and vdd[2] == "12.84"


# ------------------------------------------------------------------------------
# Histogram bins
# ------------------------------------------------------------------------------
def test_histogram_edges_hold_every_sample():
    values = np.array([-3.1, 0.0, 0.2, 2.6])
    edges = make_plots.histogram_edges(values)
    assert edges[0] == pytest.approx(-3.25) and edges[-1] == pytest.approx(3.25)
    assert np.histogram(values, bins=edges)[0].sum() == 4


def test_histogram_edges_keep_their_least_reach():
    edges = make_plots.histogram_edges(np.array([-0.3, 0.4]))
    assert edges[0] == pytest.approx(-2.5) and edges[-1] == pytest.approx(2.5)
    assert np.diff(edges) == pytest.approx(np.full(20, 0.25))


# ------------------------------------------------------------------------------
# Missed rows against failed runs
# ------------------------------------------------------------------------------
def write_config(folder):
    (folder / "limits.toml").write_text(
        '[[spec]]\nname = "sink_mv_row"\nfigure = "comp.sink_mv"\n\n'
        '[[spec]]\nname = "other"\nfigure = "compx.sink_mv"\n')
    (folder / "main.toml").write_text(
        f'include = "{folder / "limits.toml"}"\n\n'
        '[[spec]]\nname = "rout_row"\nfigure = "comp.rout"\n')
    return folder / "main.toml"


def test_rows_of_a_bench_include_the_limits(tmp_path):
    assert sorted(make_plots.bench_rows(write_config(tmp_path), "comp")) == ["rout_row", "sink_mv_row"]


def test_rows_of_a_missing_config_fail(tmp_path):
    with pytest.raises(PlotError):
        make_plots.bench_rows(tmp_path / "none.toml", "comp")


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


def test_missed_row_with_every_value_counts_as_measured(tmp_path):
    table = write_values(tmp_path / "values.csv", [
        "a,tt,187.5,mV,schematic", "a,ff_hot,292.5,mV,schematic",
        "b,tt,1.0,mV,schematic", "b,ff_hot,2.0,mV,schematic"])
    assert make_plots.every_row_measured(table, ["a", "b"], ["tt", "ff_hot"])


def test_failed_run_leaves_rows_unmeasured(tmp_path):
    table = write_values(tmp_path / "values.csv", ["a,tt,187.5,mV,schematic", "a,ff_hot,292.5,mV,schematic"])
    assert not make_plots.every_row_measured(table, ["a", "b"], ["tt", "ff_hot"])
    table = write_values(tmp_path / "values.csv", ["a,tt,187.5,mV,schematic", "a,ff_hot,,mV,schematic"])
    assert not make_plots.every_row_measured(table, ["a"], ["tt", "ff_hot"])
    assert not make_plots.every_row_measured(write_values(tmp_path / "values.csv", []), ["a"], ["tt"])


def test_sample_rows_need_their_statistic(tmp_path):
    table = write_values(tmp_path / "values.csv", ['a,"tt, sigma of 200 samples",0.6,%,schematic'])
    assert make_plots.every_row_measured(table, ["a"], ["tt"], samples=200)
    assert not make_plots.every_row_measured(table, ["a", "b"], ["tt"], samples=200)


def test_bench_without_rows_is_never_excused(tmp_path):
    table = write_values(tmp_path / "values.csv", [])
    assert not make_plots.every_row_measured(table, [], ["tt"])
    assert not make_plots.every_row_measured(tmp_path / "none.csv", ["a"], ["tt"])


# ------------------------------------------------------------------------------
# Error model curves
# ------------------------------------------------------------------------------
def write_model_curves(path, names=None, stop=0.8, bad=False):
    names = names or make_plots.MODEL_CURVES
    distance = np.arange(0.02, stop + 1e-9, 2.5e-3)
    columns = [distance] + [(k + 1) * 1e-6 * np.ones_like(distance) for k in range(len(names))]
    table = np.column_stack(columns)
    if bad:
        table[5, 3] = np.nan
    np.savetxt(path, table, header="distance " + " ".join(names))
    return path


def test_model_curves_read_by_name(tmp_path):
    names = list(reversed(make_plots.MODEL_CURVES))
    distance, curves = make_plots.read_model_curves(write_model_curves(tmp_path / "model_iv.txt", names))
    assert distance[0] == pytest.approx(0.02)
    assert curves[names[0]][0] == pytest.approx(1e-6)
    assert curves[names[2]][0] == pytest.approx(3e-6)


def test_model_curves_missing_file_fails(tmp_path):
    with pytest.raises(PlotError):
        make_plots.read_model_curves(tmp_path / "none.txt")


def test_model_curves_missing_column_fails(tmp_path):
    path = write_model_curves(tmp_path / "model_iv.txt", make_plots.MODEL_CURVES[:-1])
    with pytest.raises(PlotError):
        make_plots.read_model_curves(path)


def test_model_curves_garbled_or_short_fail(tmp_path):
    with pytest.raises(PlotError):
        make_plots.read_model_curves(write_model_curves(tmp_path / "a.txt", bad=True))
    with pytest.raises(PlotError):
        make_plots.read_model_curves(write_model_curves(tmp_path / "b.txt", stop=0.4))
