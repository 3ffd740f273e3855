# ==============================================================================
# test_crossings.py             Crossing record parser
# ==============================================================================
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))

import crossings

OUTPUT = """\
loop ss_cold vdd=1.32: phase_margin_deg=115.44, unity_gain_mhz=6.4784
startup_bound ss_hot_bcs: injector_na=25.2, follower_leak_na=72.9
row loop_phase_margin, met on the schematic: 115.442 deg (at least 55) at ss_cold vdd=1.32
row sink_rout, missed on the schematic: 3.08805 Mohm (at least 5) at ss_cold vdd=1.32
row startup_bound, not measured: 1 of 1 runs gave no value
Not a sign-off.
"""


def test_known_output():
    figures, rows = crossings.parse_output(OUTPUT)
    assert figures == {"loop": "phase_margin_deg=115.44, unity_gain_mhz=6.4784",
                       "startup_bound": "injector_na=25.2, follower_leak_na=72.9"}
    assert [(name, verdict) for name, verdict, _ in rows] == [
        ("loop_phase_margin", "met"), ("sink_rout", "missed"), ("startup_bound", "not measured")]


def test_garbled_output_has_no_rows():
    figures, rows = crossings.parse_output("Traceback (most recent call last):\nrow\n")
    assert figures == {} and rows == []


def test_silent_bench_fails(monkeypatch):
    class Result:
        stdout = OUTPUT
        stderr = ""
        returncode = 1

    monkeypatch.setattr(crossings.subprocess, "run", lambda *args, **kwargs: Result())
    with pytest.raises(crossings.CrossingError, match="function"):
        crossings.run_case("signoff/essmir.toml", "ss_cold", 1.32, ["loop", "function"])
    figures, rows = crossings.run_case("signoff/essmir.toml", "ss_cold", 1.32, ["loop"])
    assert len(rows) == 3


def test_missing_corner_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\n')
    config = tmp_path / "config.toml"
    config.write_text(f'include = "{limits}"\nname = "x"\n')
    with pytest.raises(crossings.CrossingError):
        crossings.crossing_config(config, "ss_hot", "bcs", tmp_path)
