# ==============================================================================
# test_macro_benches.py          Known answers for the macro bench measures
# ==============================================================================
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from test_vtoi_benches import simulate as simulate_in  # noqa: E402


def simulate(folder, netlist, bench):
    folder.mkdir(parents=True, exist_ok=True)
    return simulate_in(folder, netlist, bench)


# ------------------------------------------------------------------------------
# Quiescent current
# ------------------------------------------------------------------------------
def supply(internal, sources):
    """A supply that feeds an internal load and four source outputs."""
    lines = ["vdd vdd 0 1.2", f"rload vdd 0 {1.2 / internal}", "vmid mid 0 0.6"]
    for n, current in enumerate(sources):
        lines += [f"isrc{n} vdd src{n} {current}", f"vsrc{n} src{n} mid 0"]
    return "\n".join(lines) + "\n"


def test_quiescent_known_answer(tmp_path):
    figures, log = simulate(tmp_path, supply(10e-6, [2.5e-6] * 4), "quiescent.sp")
    assert figures["iq_ua"] == pytest.approx(10.0, rel=1e-3), log


def test_quiescent_counts_each_source(tmp_path):
    figures, log = simulate(tmp_path, supply(10e-6, [2.5e-6, 2.5e-6, 2.5e-6, 7.5e-6]), "quiescent.sp")
    assert figures["iq_ua"] == pytest.approx(10.0, rel=1e-3), log


def test_quiescent_missing_output_fails(tmp_path):
    netlist = supply(10e-6, [2.5e-6] * 4).replace("vsrc3 src3 mid 0", "rsrc3 src3 mid 1")
    figures, _ = simulate(tmp_path, netlist, "quiescent.sp")
    assert not 0 < figures.get("iq_ua", -1) <= 35


# ------------------------------------------------------------------------------
# Mismatch sample
# ------------------------------------------------------------------------------
def outputs(sinks, sources):
    lines = ["vmid mid 0 0.6", "vdd vdd 0 1.2"]
    for n, current in enumerate(sinks):
        lines += [f"vsnk{n} snk{n} mid 0", f"isnk{n} snk{n} 0 {current}"]
    for n, current in enumerate(sources):
        lines += [f"isrc{n} vdd src{n} {current}", f"vsrc{n} src{n} mid 0"]
    return "\n".join(lines) + "\n"


def test_mismatch_known_answer_in_both_orders(tmp_path):
    figures, log = simulate(tmp_path / "a", outputs([2.55e-6, 2.5e-6, 2.5e-6, 2.45e-6],
                                                    [2.45e-6, 2.5e-6, 2.5e-6, 2.55e-6]), "mismatch.sp")
    assert figures["sink_pct"] == pytest.approx(4.0, rel=1e-3), log
    assert figures["source_pct"] == pytest.approx(-4.0, rel=1e-3), log


def test_mismatch_missing_output_fails(tmp_path):
    netlist = outputs([2.5e-6] * 4, [2.5e-6] * 4).replace("vsnk2 snk2 mid 0", "rsnk2 snk2 mid 1")
    figures, _ = simulate(tmp_path, netlist, "mismatch.sp")
    assert figures.get("sink_pct", 999) == 999
    assert figures["source_pct"] == pytest.approx(0.0, abs=1e-6)


# ------------------------------------------------------------------------------
# Generator operating points
# ------------------------------------------------------------------------------
UT = 8.617333e-5 * 300.15


def generators(v_lo, v_hi, diode_mid):
    """Fixed generator nodes; the middle node and one diode differ by range."""
    points = {"lo": (v_lo, 6 * UT), "mid": (4 * UT, diode_mid), "hi": (v_hi, 6 * UT)}
    # every middle node is a port of its generator, so all of them live in the macro
    macro = [".subckt macro vdd"]
    for name, (vx, diode) in points.items():
        macro += [f"vx_{name} vx_{name} 0 {vx}", f"vxp_{name} vdd vxp_{name} {vx}",
                  f"vgn_{name} vgn_{name} 0 {vx + diode}", f"vcn_{name} vcn_{name} 0 {vx + 9 * UT}",
                  f"vgp_{name} vdd vgp_{name} {vx + diode}", f"vcp_{name} vdd vcp_{name} {vx + 9 * UT}"]
    macro.append(".ends")
    rest = ["but ut 0 v = 8.617333e-5*(temper + 273.15)", "vdd vdd 0 1.2", "vrng0 rng0s 0 0",
            "vrng1 rng1s 0 0", "xdut vdd macro"]
    return "\n".join(macro + rest) + "\n"


def test_bias_points_known_answer(tmp_path):
    figures, log = simulate(tmp_path / "a", generators(3.5 * UT, 4.5 * UT, 2 * UT), "bias_points.sp")
    assert figures["nbias_v_ut"] == pytest.approx(3.5, rel=1e-3), log
    assert figures["pbias_v_ut"] == pytest.approx(3.5, rel=1e-3), log
    assert figures["nbias_diode_ut"] == pytest.approx(2.0, rel=1e-3), log
    assert figures["pbias_diode_ut"] == pytest.approx(2.0, rel=1e-3), log

    figures, log = simulate(tmp_path / "b", generators(4.5 * UT, 3.0 * UT, 5 * UT), "bias_points.sp")
    assert figures["nbias_v_ut"] == pytest.approx(3.0, rel=1e-3), log
    assert figures["nbias_diode_ut"] == pytest.approx(5.0, rel=1e-3), log


def test_bias_points_missing_node_fails(tmp_path):
    netlist = generators(4 * UT, 4 * UT, 5 * UT).replace("vx_mid vx_mid 0", "vx_mid vx_other 0")
    figures, _ = simulate(tmp_path, netlist, "bias_points.sp")
    assert figures.get("nbias_v_ut", -1000) <= -1000
    assert figures.get("nbias_diode_ut", -1000) <= -1000
