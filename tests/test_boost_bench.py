# ==============================================================================
# test_boost_bench.py               Tests of the booster loop measure
# ==============================================================================

import pathlib
import re
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from test_vtoi_benches import ROOT, simulate  # noqa: E402

# ------------------------------------------------------------------------------
# Stand-in loops
# ------------------------------------------------------------------------------
# Each macro is replaced by two transconductance stages with a load on the
# probe node, a fixed middle node and generator node, and a sink current.
SLOW = dict(g1=100e-6, r1=1e6, c1=159e-12, g2=100e-6, r2=100e3, c2=1e-12, cl=1e-12)
FAST = dict(SLOW, c1=30e-12)


def macro(name, loop, offset=0.0, sink=25e-6):
    return f"""
x{name} vcbo_{name} vcb_{name} pin_{name} loop_{name}
vprobe_{name} vcb_{name} vcbo_{name} dc 0 ac 1
iprobe_{name} 0 vcb_{name} dc 0 ac 0
vp{name} pin_{name} 0 0
.subckt loop_{name} vcbo vcb pin
g1 a 0 vcb 0 {loop['g1']}
r1 a 0 {loop['r1']}
c1 a 0 {loop['c1']}
g2 0 vcbo a 0 {loop['g2']}
r2 vcbo 0 {loop['r2']}
c2 vcbo 0 {loop['c2']}
cl vcb 0 {loop['cl']}
vnh nh0 0 0.15
vvx vx_hi 0 {0.15 + offset}
isink pin 0 {sink}
.ends
"""


def expected(loop):
    frequency = numpy.logspace(0, 9, 900001)
    omega = 2j * numpy.pi * frequency
    gain = (loop["g1"] * loop["r1"] / (1 + omega * loop["r1"] * loop["c1"])
            * loop["g2"] * loop["r2"] / (1 + omega * loop["r2"] * (loop["c2"] + loop["cl"])))
    crossing = numpy.argmax(numpy.abs(gain) < 1)
    return 180 + numpy.degrees(numpy.angle(gain[crossing])), frequency[crossing] / 1e6


def run(folder, mid, near):
    folder.mkdir(parents=True, exist_ok=True)
    return simulate(folder, mid + near, "boost.sp")


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_worst_margin_in_either_order(tmp_path):
    slow_margin, slow_unity = expected(SLOW)
    fast_margin, fast_unity = expected(FAST)
    assert fast_margin < slow_margin - 10
    for order, (mid, near) in enumerate([(SLOW, FAST), (FAST, SLOW)]):
        figures, log = run(tmp_path / str(order), macro("mid", mid), macro("near", near))
        assert figures["phase_margin_deg"] == pytest.approx(fast_margin, abs=0.5), log
        assert figures["unity_mhz"] == pytest.approx(fast_unity, rel=0.02), log
        assert figures["dc_gain_db"] == pytest.approx(60, abs=0.1), log

        # each case writes its own gain and phase for the datasheet
        for pin, loop in (("mid", mid), ("near", near)):
            margin, unity = expected(loop)
            frequency, gain_db, _, phase = numpy.loadtxt(tmp_path / str(order) / f"boost_{pin}.txt", unpack=True)
            assert gain_db[0] == pytest.approx(60, abs=0.1)
            assert numpy.interp(unity * 1e6, frequency, gain_db) == pytest.approx(0, abs=0.2)
            assert numpy.interp(unity * 1e6, frequency, phase) == pytest.approx(margin - 180, abs=0.5)
    assert fast_unity > 2 * slow_unity


def test_dc_gain_takes_the_lower_loop(tmp_path):
    weak = dict(SLOW, g2=SLOW["g2"] / 2)
    figures, log = run(tmp_path, macro("mid", SLOW), macro("near", weak))
    assert figures["dc_gain_db"] == pytest.approx(60 - 20 * numpy.log10(2), abs=0.1), log


# ------------------------------------------------------------------------------
# Failing cases
# ------------------------------------------------------------------------------
def test_positive_feedback_fails(tmp_path):
    figures, _ = run(tmp_path, macro("mid", SLOW), macro("near", dict(SLOW, g2=-SLOW["g2"])))
    assert figures["phase_margin_deg"] == -999


def test_loop_without_gain_fails(tmp_path):
    figures, _ = run(tmp_path, macro("mid", dict(SLOW, g2=SLOW["g2"] / 2000)), macro("near", SLOW))
    assert figures["phase_margin_deg"] == -999


def test_booster_out_of_regulation_fails(tmp_path):
    figures, _ = run(tmp_path, macro("mid", SLOW), macro("near", SLOW, offset=0.02))
    assert figures["phase_margin_deg"] == -999


def test_sink_without_current_fails(tmp_path):
    figures, _ = run(tmp_path, macro("mid", SLOW, sink=0), macro("near", SLOW))
    assert figures["phase_margin_deg"] == -999


def test_missing_probe_fails(tmp_path):
    near = macro("near", SLOW).replace("iprobe_near 0 vcb_near dc 0 ac 0\n", "")
    figures, log = run(tmp_path, macro("mid", SLOW), near)
    assert figures.get("phase_margin_deg", -999) == -999
    assert re.search(r"error", log, re.I)


# ------------------------------------------------------------------------------
# Opened macro
# ------------------------------------------------------------------------------
sys.path.insert(0, str(ROOT / "tools"))
import open_booster  # noqa: E402

MACRO = """.subckt essmir VDD VSS ISNK0
xsinks VDD VSS VCB0 NH0 ISNK0 nsink_bank
xboost0 VDD VSS VGP_HI ENB_HI VX_HI NH0 VCB0 sink_boost
xboost1 VDD VSS VGP_HI ENB_HI VX_HI NH1 VCB1 sink_boost
.ends essmir
"""


def test_opened_macro_breaks_booster_zero_only():
    opened = open_booster.open_macro(MACRO, "macro")
    assert ".subckt essmir_open VDD VSS ISNK0 VCBO0 VCB0" in opened
    assert "xboost0 VDD VSS VGP_HI ENB_HI VX_HI NH0 VCBO0 sink_boost" in opened
    assert "xsinks VDD VSS VCB0 NH0 ISNK0 nsink_bank" in opened
    assert "xboost1 VDD VSS VGP_HI ENB_HI VX_HI NH1 VCB1 sink_boost" in opened
    assert opened.count("VCBO0") == 2


@pytest.mark.parametrize("text", [
    MACRO.replace("xboost0", "xboostA"),
    MACRO.replace("xboost1 VDD VSS VGP_HI ENB_HI VX_HI NH1 VCB1", "xboost0 VDD VSS VGP_HI ENB_HI VX_HI NH0 VCB0"),
    MACRO.replace(".subckt essmir ", ".subckt other "),
    "",
])
def test_opened_macro_refuses_other_netlists(text):
    with pytest.raises(open_booster.OpenError):
        open_booster.open_macro(text, "macro")


def test_opened_macro_of_the_project():
    opened = open_booster.open_macro((ROOT / "spice/essmir.spice").read_text(), "spice/essmir.spice")
    assert re.search(r"^xboost0 .* VCBO0 sink_boost", opened, re.M)
