# ==============================================================================
# test_bench_figures.py             Tests of the testbench log reader
# ==============================================================================

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))

import bench_figures

CASES = pathlib.Path(__file__).parent / "cases"
PASSING = (CASES / "decoder_bench_rtl.log").read_text()
TRIM    = (CASES / "trim_bench_rtl.log").read_text()


def run(tmp_path, capsys, *texts):
    logs = []
    for number, text in enumerate(texts):
        log = tmp_path / f"view{number}.log"
        log.write_text(text)
        logs.append(str(log))
    status = bench_figures.main(logs)
    return status, capsys.readouterr().out.splitlines()


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------
def test_passing_log(tmp_path, capsys):
    status, lines = run(tmp_path, capsys, PASSING, PASSING)
    assert status == 0
    assert lines == ["failures = 0", "unknown_outputs = 0"]


def test_counts_add_over_logs(tmp_path, capsys):
    first = PASSING.replace("failures = 0", "failures = 3")
    second = PASSING.replace("unknown_outputs = 0", "unknown_outputs = 2")
    status, lines = run(tmp_path, capsys, first, second)
    assert status == 0
    assert lines == ["failures = 3", "unknown_outputs = 2"]


def test_parse_reads_every_count():
    counts = bench_figures.parse(PASSING)
    assert counts == {"checks": 32, "reset_checks": 16, "failures": 0, "unknown_outputs": 0}
    counts = bench_figures.parse(TRIM)
    assert counts == {"checks": 17496, "reset_checks": 9, "failures": 0, "unknown_outputs": 0}


def test_trim_failures_add(tmp_path, capsys):
    cells = TRIM.replace("failures = 0", "failures = 159")
    status, lines = run(tmp_path, capsys, TRIM, cells)
    assert status == 0
    assert lines == ["failures = 159", "unknown_outputs = 0"]


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
FAILING = ["failures = 999", "unknown_outputs = 999"]


@pytest.mark.parametrize("text", [
    "",
    PASSING.replace("range_decoder_tb done", ""),
    PASSING.replace("failures = 0", "failures = x"),
    PASSING.replace("unknown_outputs = 0\n", ""),
    PASSING.replace("checks = 32", "checks = 0"),
    PASSING.replace("reset_checks = 16", "reset_checks = 0"),
    PASSING + "failures = 0\n",
    TRIM.replace("trim_register_tb done", "trim_register_tb"),
])
def test_garbled_log_fails(tmp_path, capsys, text):
    status, lines = run(tmp_path, capsys, PASSING, text)
    assert status == 1
    assert lines == FAILING


def test_missing_log_fails(tmp_path, capsys):
    status = bench_figures.main([str(tmp_path / "absent.log")])
    assert status == 1
    assert capsys.readouterr().out.splitlines() == FAILING
