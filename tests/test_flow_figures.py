# ==============================================================================
# test_flow_figures.py              Tests of the flow report reader
# ==============================================================================

import json
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))

import flow_figures

CASES   = pathlib.Path(__file__).parent / "cases"
SLOW    = (CASES / "corner_timing_slow.log").read_text()
FAST    = (CASES / "corner_timing_fast.log").read_text()
METRICS = (CASES / "route_metrics.json").read_text()
DRC     = (CASES / "route_drc.rpt").read_text()

# Decoder and trim register, with register data and reset pins
LOGIC_SLOW = (CASES / "corner_timing_logic_slow.log").read_text()
LOGIC_FAST = (CASES / "corner_timing_logic_fast.log").read_text()


def run(tmp_path, capsys, timing, metrics=METRICS, drc=""):
    arguments = []
    for corner, text in timing.items():
        log = tmp_path / f"timing_{corner}.log"
        if text is not None:
            log.write_text(text)
        arguments += ["--timing", f"{corner}={log}"]
    (tmp_path / "route.json").write_text(metrics)
    (tmp_path / "drc.rpt").write_text(drc)
    arguments += ["--metrics", str(tmp_path / "route.json"), "--drc", str(tmp_path / "drc.rpt")]
    status = flow_figures.main(arguments)
    return status, capsys.readouterr().out.splitlines()


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------
# Setup is worst at the slow corner (EN_HI) and hold at the fast one (ENB_MID)
def test_worst_over_corners(tmp_path, capsys):
    status, lines = run(tmp_path, capsys, {"slow": SLOW, "fast": FAST})
    assert status == 0
    assert lines == ["setup_slack_ns = 5.0999", "hold_slack_ns = 0.2579", "route_violations = 0"]


def test_corner_order_does_not_matter():
    forward = flow_figures.worst_slacks({"slow": SLOW, "fast": FAST})
    backward = flow_figures.worst_slacks({"fast": FAST, "slow": SLOW})
    assert forward == backward == {"setup": 5.0999, "hold": 0.2579}


def test_negative_slack_is_worst():
    late = SLOW.replace("slack setup OFF 5.2047", "slack setup OFF -0.1500")
    assert flow_figures.worst_slacks({"slow": late, "fast": FAST})["setup"] == -0.15
    early = FAST.replace("slack hold OFFB 0.2733", "slack hold OFFB -0.0200")
    assert flow_figures.worst_slacks({"slow": SLOW, "fast": early})["hold"] == -0.02


# Setup is worst at the slow corner (EN_MID) and hold at the fast one, on the
# data pin of a shift register stage
def test_worst_over_register_pins(tmp_path, capsys):
    status, lines = run(tmp_path, capsys, {"slow": LOGIC_SLOW, "fast": LOGIC_FAST})
    assert status == 0
    assert lines == ["setup_slack_ns = 5.1818", "hold_slack_ns = 0.1804", "route_violations = 0"]


def test_register_pins_are_read():
    stage = "trim.shift[35]$_DFFE_PN0N_/D"
    late = LOGIC_FAST.replace(f"slack setup {stage} 9.8102", f"slack setup {stage} -0.0100")
    assert flow_figures.worst_slacks({"slow": LOGIC_SLOW, "fast": late})["setup"] == -0.01
    slacks = flow_figures.corner_slacks(LOGIC_SLOW)
    assert slacks["hold"]["trim.codes[9]$_DLATCH_PN1_/RESET_B"] == 80.8393
    assert len(slacks["setup"]) == len(slacks["hold"]) == 11


def test_route_counts():
    assert flow_figures.route_violations(METRICS, "") == 0
    assert flow_figures.route_violations(METRICS, DRC) == 2
    metrics = json.loads(METRICS)
    metrics["detailedroute__route__drc_errors"] = 3
    metrics["detailedroute__antenna__violating__nets"] = 1
    assert flow_figures.route_violations(json.dumps(metrics), DRC) == 4


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
FAILED_TIMING = ["setup_slack_ns = -999.0000", "hold_slack_ns = -999.0000"]


@pytest.mark.parametrize("text", [
    None,
    "",
    "report_checks found nothing\n",
    SLOW.replace("slack setup OFF 5.2047", "slack setup OFF unconstrained"),
    SLOW.replace("slack hold OFF 0.6478", "slack hold OFF nan"),
    SLOW.replace("slack hold OFF 0.6478", "slack hold OFF 0.6x"),
    SLOW.replace("slack hold OFF 0.6478\n", ""),
    SLOW.replace("OFFB", "OFFC"),
    SLOW + "slack setup OFF 9.0\n",
])
def test_garbled_timing_fails(tmp_path, capsys, text):
    status, lines = run(tmp_path, capsys, {"slow": text, "fast": FAST})
    assert status == 1
    assert lines == FAILED_TIMING + ["route_violations = 0"]


@pytest.mark.parametrize("text", [
    LOGIC_SLOW.replace("slack hold trim.sdo_stage$_DFF_NN1_/D 50.3679",
                       "slack hold trim.sdo_stage$_DFF_NN1_/D unconstrained"),
    LOGIC_SLOW.replace("slack setup trim.codes[9]$_DLATCH_PN1_/RESET_B 8.9357\n", ""),
    LOGIC_SLOW.replace("trim.shift[39]", "trim.shift[38]"),
])
def test_garbled_register_timing_fails(tmp_path, capsys, text):
    status, lines = run(tmp_path, capsys, {"slow": text, "fast": LOGIC_FAST})
    assert status == 1
    assert lines == FAILED_TIMING + ["route_violations = 0"]


@pytest.mark.parametrize("metrics", [
    "",
    "{",
    "{}",
    METRICS.replace('"detailedroute__route__drc_errors": 0', '"detailedroute__route__drc_errors": "0"'),
    METRICS.replace('"detailedroute__route__drc_errors": 0', '"detailedroute__route__drc_errors": -1'),
    METRICS.replace('"detailedroute__antenna__violating__nets"', '"other"'),
])
def test_garbled_route_fails(tmp_path, capsys, metrics):
    status, lines = run(tmp_path, capsys, {"slow": SLOW, "fast": FAST}, metrics=metrics)
    assert status == 1
    assert lines[2] == "route_violations = 999"


def test_missing_drc_report_fails(tmp_path, capsys):
    (tmp_path / "route.json").write_text(METRICS)
    (tmp_path / "slow.log").write_text(SLOW)
    status = flow_figures.main(["--timing", f"slow={tmp_path / 'slow.log'}",
                                "--metrics", str(tmp_path / "route.json"),
                                "--drc", str(tmp_path / "absent.rpt")])
    assert status == 1
    assert capsys.readouterr().out.splitlines()[2] == "route_violations = 999"
