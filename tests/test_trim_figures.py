# ==============================================================================
# test_trim_figures.py              Tests of the fine-trim figures
# ==============================================================================

import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import trim_figures as tf  # noqa: E402

UNIT = 1e-6
STEP = 0.00225 * UNIT


def ideal(weights=(1, 2, 4, 8, 16), offset=0.0):
    """Held codes of an output whose bits carry the given weights in steps."""
    base = UNIT - 16 * STEP + offset
    def level(code):
        return base + STEP * sum(w for b, w in enumerate(weights) if code >> b & 1)
    return {code: level(code) for code in tf.HELD}


# ------------------------------------------------------------------------------
# One output
# ------------------------------------------------------------------------------
def test_ideal_output_has_its_step_and_no_error():
    result = tf.transfer(ideal(), UNIT, UNIT - 16 * STEP)
    assert result["lsb_pct"] == pytest.approx(0.225, rel=1e-9)
    assert result["mid_pct"] == pytest.approx(0, abs=1e-9)
    assert result["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["leak_pct"] == pytest.approx(0, abs=1e-9)


def test_sinks_read_negative_like_sources():
    levels = {code: -value for code, value in ideal().items()}
    assert tf.transfer(levels, -UNIT, -(UNIT - 16 * STEP))["lsb_pct"] == pytest.approx(0.225)


def test_doubled_bit_shows_in_dnl_and_inl():
    # bit 3 of weight 16: code 31 then sits 8 steps high, so the mean step is 39/31
    result = tf.transfer(ideal((1, 2, 4, 16, 16)), UNIT, UNIT - 16 * STEP)
    step = 39 / 31
    assert result["lsb_pct"] == pytest.approx(0.225 * step)
    # from code 15 to 16 the output falls by 7 steps: 23 to 16
    assert result["dnl_lsb"] == pytest.approx(7 / step + 1)
    assert result["inl_lsb"] > 2


def test_midscale_and_leakage_are_percent_of_the_untrimmed_output():
    result = tf.transfer(ideal(offset=0.003 * UNIT), UNIT, UNIT - 16 * STEP)
    assert result["mid_pct"] == pytest.approx(0.3)
    assert result["leak_pct"] == pytest.approx(0.3)


@pytest.mark.parametrize("drop", [0, 16, 31, 8])
def test_missing_code_fails(drop):
    levels = ideal()
    del levels[drop]
    with pytest.raises(tf.TrimError):
        tf.transfer(levels, UNIT, UNIT)


def test_falling_output_and_no_reference_fail():
    falling = {code: -value + 2 * UNIT for code, value in ideal().items()}
    with pytest.raises(tf.TrimError):
        tf.transfer(falling, UNIT, UNIT)
    with pytest.raises(tf.TrimError):
        tf.transfer(ideal(), 0.0, UNIT)


# ------------------------------------------------------------------------------
# Worst over outputs and ranges
# ------------------------------------------------------------------------------
def runs(bad_output=None, bad_range="mid"):
    """Stepped waveforms of every output, each code held for its range's dwell."""
    table = {}
    for name in tf.RANGES:
        dwell = tf.DWELL[name]
        time = np.linspace(0, len(tf.SEQUENCE) * dwell, 200 * len(tf.SEQUENCE) + 1)
        phase = np.clip(np.ceil(time / dwell).astype(int) - 1, 0, len(tf.SEQUENCE) - 1)
        codes = np.array(tf.SEQUENCE)[phase]
        waves = {}
        for output in tf.OUTPUTS:
            weights = (1, 2, 4, 9, 16) if (output == bad_output and name == bad_range) else (1, 2, 4, 8, 16)
            level = ideal(weights)
            sign = -1 if output.startswith("sink") else 1
            waves[output] = sign * np.array([level[c] for c in codes])
            waves[f"full_{output}"] = np.full_like(time, sign * UNIT)
            waves[f"fixed_{output}"] = np.full_like(time, sign * (UNIT - 16 * STEP))
        table[name] = (time, waves)
    return table


@pytest.mark.parametrize("bad", ["sink0", "source3"])
def test_worst_output_is_found_in_either_bank(bad):
    result = tf.dac_figures(runs(bad))
    assert result["dnl_lsb"] > 0.5
    assert result["lsb_max_pct"] > result["lsb_min_pct"]


def test_ideal_runs_give_the_step():
    result = tf.dac_figures(runs())
    assert result["lsb_min_pct"] == pytest.approx(0.225)
    assert result["dnl_lsb"] == pytest.approx(0, abs=1e-9)


def test_missing_range_and_short_run_fail():
    table = runs()
    del table["hi"]
    with pytest.raises(tf.TrimError):
        tf.dac_figures(table)
    table = runs()
    time, waves = table["lo"]
    cut = time < 5 * tf.DWELL["lo"]
    table["lo"] = (time[cut], {name: wave[cut] for name, wave in waves.items()})
    with pytest.raises(tf.figures.FigureError):
        tf.dac_figures(table)


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------
def write_run(path, time, waves):
    table = np.column_stack([c for name in tf.COLUMNS for c in (time, waves[name])])
    np.savetxt(path, table)


def test_bench_folder_without_files_exits_one(tmp_path):
    for kind in ("dac", "compliance"):
        done = subprocess.run([sys.executable, str(ROOT / "benches/trim_figures.py"), kind, str(tmp_path)],
                              capture_output=True, text=True)
        assert done.returncode == 1 and "=" not in done.stdout


def test_garbled_run_file_exits_one(tmp_path):
    for name, (time, waves) in runs().items():
        write_run(tmp_path / f"trim_{name}.txt", time, waves)
    (tmp_path / "trim_mid.txt").write_text("1 2 3\n")
    done = subprocess.run([sys.executable, str(ROOT / "benches/trim_figures.py"), "dac", str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 1 and "=" not in done.stdout


def test_bench_folder_of_ideal_runs(tmp_path):
    for name, (time, waves) in runs().items():
        write_run(tmp_path / f"trim_{name}.txt", time, waves)
    done = subprocess.run([sys.executable, str(ROOT / "benches/trim_figures.py"), "dac", str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    lines = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(lines["lsb_min_pct"]) == pytest.approx(0.225, rel=1e-4)
    assert float(lines["dnl_lsb"]) == pytest.approx(0, abs=1e-6)


# ------------------------------------------------------------------------------
# Compliance at the end codes
# ------------------------------------------------------------------------------
def compliance_file(path, knee_sink, knee_source, supply=1.2):
    distance = np.arange(0.02, 0.8, 0.0025)
    columns = []
    for output in tf.OUTPUTS:
        knee = knee_sink if output.startswith("sink") else knee_source
        current = 1e-6 * np.where(distance >= knee, 1.0, 0.5)
        columns.append(-current if output.startswith("sink") else current)
    columns.append(np.full_like(distance, supply))
    table = np.column_stack([c for column in columns for c in (distance, column)])
    np.savetxt(path, table)


@pytest.mark.parametrize("first, second", [(0.2, 0.1), (0.1, 0.2)])
def test_compliance_keeps_the_worse_end_code(tmp_path, first, second):
    for name in ("lo", "hi"):
        compliance_file(tmp_path / f"compliance_{name}_0.txt", first, 0.15)
        compliance_file(tmp_path / f"compliance_{name}_31.txt", second, 0.15)
    result = tf.compliance_figures(tmp_path)
    assert result["sink_25u_mv"] == pytest.approx(200, abs=5)
    assert result["source_250n_mv"] == pytest.approx(150, abs=5)


# ------------------------------------------------------------------------------
# Generated lists
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("script", ["tools/bank_cir.py", "tools/trim_lines.py"])
def test_committed_lists_equal_their_generators(script):
    done = subprocess.run([sys.executable, str(ROOT / script), "--check"], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def smooth_bit_value(b, code):
    import math
    sys.path.insert(0, str(ROOT / "tools"))
    import trim_lines
    expression = trim_lines.smooth_bit(b).replace("v(code)", repr(float(code)))
    return eval(expression, {"tanh": math.tanh, "sin": math.sin})


@pytest.mark.parametrize("code", [0, 1, 5, 15, 16, 21, 30, 31])
def test_swept_bits_give_the_code_at_whole_codes(code):
    bits = [smooth_bit_value(b, code) for b in range(5)]
    assert bits == pytest.approx([code >> b & 1 for b in range(5)], abs=1e-5)


def test_swept_bits_change_between_codes():
    # bit 0 is half way between codes 0 and 1, bit 4 between 15 and 16
    assert smooth_bit_value(0, 0.5) == pytest.approx(0.5, abs=1e-3)
    assert smooth_bit_value(4, 15.5) == pytest.approx(0.5, abs=1e-3)
    assert 0.5 < smooth_bit_value(4, 15.6) < 0.99


def test_code_zero_is_read_at_the_end_of_its_second_dwell():
    """A converter still starting up in the first dwell, as at ss_cold, does
    not reach the figures; the same fault in the second dwell does."""
    settled = tf.dac_figures(runs())
    for dwell_index, moves in ((0, False), (1, True)):
        table = runs()
        for name in tf.RANGES:
            time, waves = table[name]
            dwell = tf.DWELL[name]
            early = (time > dwell_index * dwell) & (time <= (dwell_index + 1) * dwell)
            for output in tf.OUTPUTS:
                for key in (output, f"fixed_{output}"):
                    waves[key] = np.where(early, 0.5 * waves[key], waves[key])
        result = tf.dac_figures(table)
        changed = any(abs(result[key] - settled[key]) > 1e-9 for key in settled)
        assert changed == moves
