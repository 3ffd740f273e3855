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
# The macro is replaced by one loop per range, each two transconductance
# stages with a load on its probe node, fixed middle and generator nodes, and
# a sink current that follows the range pins. One case can be given another
# first-stage gain.
SLOW = dict(g1=100e-6, r1=1e6, c1=159e-12, g2=100e-6, r2=100e3, c2=1e-12, cl=1e-12)
SPEED = 159 / 30
FAST = dict(SLOW, g1=SLOW["g1"] * SPEED)
RANGES = {"lo": 0.25e-6, "mid": 2.5e-6, "hi": 25e-6}
NODES = {"n": {"lo": ("nl0", "vx_lo"), "mid": ("nm0", "vx_mid"), "hi": ("nh0", "vx_hi")},
         "p": {"lo": ("pl0", "vxp_lo"), "mid": ("pm0", "vxp_mid"), "hi": ("ph0", "vxp_hi")}}
PINS = {"mid": "v(pin) > 0.4", "near": "(v(pin) < 0.4)*(v(pin) > 0.27)", "knee": "v(pin) < 0.27"}


def macro(special=None, factor=SPEED, offset=None, sink=1.0, g2=None, side="n", trim=None):
    """The bench's netlist with stand-in loops; special is a case such as 'lo_near' on one side.
    trim = (side, code, g2): the 0.25 uA loop of sink 0 (side n) or source 0
    (side p) is faster by SPEED at that trim code, or takes that g2 there."""
    lines = [".param trim0=16 trim4=16", "vdd vdd 0 1.2", "vmid mid 0 0.6", "vrng0 rng0s 0 0", "vrng1 rng1s 0 0",
             "vpin pin 0 0.6", "vspin spin 0 0.6",
             "x1 " + " ".join(f"vcbo_{s}{r} vcb_{s}{r}" for s in NODES for r in RANGES)
             + " pin spin vdd rng0s rng1s loops"]
    for s in NODES:
        for r in RANGES:
            lines += [f"vprobe_{s}{r} vcb_{s}{r} vcbo_{s}{r} dc 0 ac 0", f"iprobe_{s}{r} 0 vcb_{s}{r} dc 0 ac 0"]
    lines.append(".subckt loops " + " ".join(f"vcbo_{s}{r} vcb_{s}{r}" for s in NODES for r in RANGES)
                 + " pin spin vdd rng0s rng1s")
    # the source's distance from VDD is read on a node of its own
    lines.append("edist dist 0 vdd spin 1")
    for s in NODES:
        level = "v(pin)" if s == "n" else "v(dist)"
        for r, (sense, reference) in NODES[s].items():
            chosen = s == side and special and special.startswith(r + "_")
            boost = f"{factor - 1}*({PINS[special.split('_')[1]].replace('v(pin)', level)})" if chosen else "0"
            gain2 = g2 if (chosen and g2 is not None) else SLOW["g2"]
            shift = offset if (chosen and offset) else 0
            name = f"{s}{r}"
            if trim and trim[0] == s and r == "lo":
                param = f"{{trim{'0' if s == 'n' else '4'}}}"
                held = f"({param} < 1)" if trim[1] == 0 else f"({param} > 30)"
                if trim[2] is None:
                    boost = f"{boost} + {SPEED - 1}*{held}"
                else:
                    gain2 = f"{SLOW['g2']} + ({trim[2]} - {SLOW['g2']})*{held}"
            lines += [f"b1{name} a{name} 0 i = {SLOW['g1']}*v(vcb_{name})*(1 + {boost})",
                      f"r1{name} a{name} 0 {SLOW['r1']}", f"c1{name} a{name} 0 {SLOW['c1']}",
                      f"b2{name} 0 vcbo_{name} i = ({gain2})*v(a{name})",
                      f"r2{name} vcbo_{name} 0 {SLOW['r2']}", f"c2{name} vcbo_{name} 0 {SLOW['c2']}",
                      f"cl{name} vcb_{name} 0 {SLOW['cl']}",
                      f"v{sense} {sense} 0 0.15", f"v{reference} {reference} 0 {0.15 + shift}"]
    scale = {"n": sink if side == "n" else 1.0, "p": sink if side == "p" else 1.0}
    currents = ("0.25e-6*(v(rng0s) < 0.5)*(v(rng1s) < 0.5)"
                " + 2.5e-6*(v(rng0s) > 0.5) + 25e-6*(v(rng1s) > 0.5)")
    lines += [f"bsink pin 0 i = {scale['n']}*({currents})",
              f"bsource 0 spin i = {scale['p']}*({currents})", ".ends loops"]
    return "\n".join(lines) + "\n"


def expected(loop):
    frequency = numpy.logspace(0, 9, 900001)
    omega = 2j * numpy.pi * frequency
    gain = (loop["g1"] * loop["r1"] / (1 + omega * loop["r1"] * loop["c1"])
            * loop["g2"] * loop["r2"] / (1 + omega * loop["r2"] * (loop["c2"] + loop["cl"])))
    crossing = numpy.argmax(numpy.abs(gain) < 1)
    return 180 + numpy.degrees(numpy.angle(gain[crossing])), frequency[crossing] / 1e6


def run(folder, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    return simulate(folder, netlist, "boost.sp")


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
CASES = [f"{r}_{p}" for r in RANGES for p in PINS if r == "lo" or p != "knee"]


@pytest.mark.parametrize("special, side", [("lo_near", "n"), ("mid_mid", "p"), ("hi_near", "n"),
                                           ("lo_knee", "p")])
def test_worst_margin_of_any_case(tmp_path, special, side):
    slow_margin, slow_unity = expected(SLOW)
    fast_margin, fast_unity = expected(FAST)
    assert fast_margin < slow_margin - 10
    figures, log = run(tmp_path, macro(special, side=side))
    worse, better = ("", "source_") if side == "n" else ("source_", "")
    margin_name = {"": "phase_margin_deg", "source_": "source_margin_deg"}
    assert figures[margin_name[worse]] == pytest.approx(fast_margin, abs=0.5), log
    assert figures[margin_name[better]] == pytest.approx(slow_margin, abs=0.5), log
    assert figures[f"{'unity_mhz' if side == 'n' else 'source_unity_mhz'}"] == pytest.approx(fast_unity, rel=0.02)
    assert figures["dc_gain_db"] == pytest.approx(60, abs=0.1), log
    assert figures["source_dc_gain_db"] == pytest.approx(60, abs=0.1), log
    assert fast_unity > 2 * slow_unity

    # each case writes its own gain and phase for the datasheet
    for bank in ("", "source_"):
        for case in CASES:
            fast = case == special and bank == worse
            margin, unity = expected(FAST if fast else SLOW)
            frequency, gain_db, _, phase = numpy.loadtxt(tmp_path / f"boost_{bank}{case}.txt", unpack=True)
            assert numpy.interp(unity * 1e6, frequency, gain_db) == pytest.approx(0, abs=0.2)
            assert numpy.interp(unity * 1e6, frequency, phase) == pytest.approx(margin - 180, abs=0.5)


def test_slow_loops_everywhere(tmp_path):
    figures, log = run(tmp_path, macro())
    margin, unity = expected(SLOW)
    for prefix in ("phase_margin_deg", "source_margin_deg"):
        assert figures[prefix] == pytest.approx(margin, abs=0.5), log
    assert figures["unity_mhz"] == pytest.approx(unity, rel=0.02), log
    assert figures["source_unity_mhz"] == pytest.approx(unity, rel=0.02), log


def test_dc_gain_takes_the_lowest_loop(tmp_path):
    figures, log = run(tmp_path, macro("mid_near", factor=0.5))
    assert figures["dc_gain_db"] == pytest.approx(60 - 20 * numpy.log10(2), abs=0.1), log
    assert figures["source_dc_gain_db"] == pytest.approx(60, abs=0.1), log
    figures, log = run(tmp_path / "source", macro("lo_knee", factor=0.5, side="p"))
    assert figures["source_dc_gain_db"] == pytest.approx(60 - 20 * numpy.log10(2), abs=0.1), log
    assert figures["dc_gain_db"] == pytest.approx(60, abs=0.1), log


# ------------------------------------------------------------------------------
# Failing cases
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("side, failed, kept", [("n", "phase_margin_deg", "source_margin_deg"),
                                               ("p", "source_margin_deg", "phase_margin_deg")])
def test_positive_feedback_fails_its_own_bank(tmp_path, side, failed, kept):
    figures, _ = run(tmp_path, macro("hi_near", g2=-SLOW["g2"], side=side))
    assert figures[failed] == -999
    assert figures[kept] == pytest.approx(expected(SLOW)[0], abs=0.5)


def test_loop_without_gain_fails(tmp_path):
    figures, _ = run(tmp_path, macro("lo_mid", g2=SLOW["g2"] / 2000))
    assert figures["phase_margin_deg"] == -999


@pytest.mark.parametrize("case, side", [("lo_knee", "n"), ("mid_mid", "p"), ("hi_near", "n")])
def test_booster_out_of_regulation_fails(tmp_path, case, side):
    figures, _ = run(tmp_path, macro(case, factor=1.0, offset=0.02, side=side))
    assert figures["phase_margin_deg" if side == "n" else "source_margin_deg"] == -999


def test_knee_is_read_on_the_lowest_range_only(tmp_path):
    figures, log = run(tmp_path, macro("hi_knee"))
    assert figures["phase_margin_deg"] == pytest.approx(expected(SLOW)[0], abs=0.5), log
    assert not (tmp_path / "boost_hi_knee.txt").exists()
    figures, log = run(tmp_path / "low", macro("lo_knee"))
    assert figures["phase_margin_deg"] == pytest.approx(expected(FAST)[0], abs=0.5), log


def test_sink_current_is_judged_against_its_own_range(tmp_path):
    figures, log = run(tmp_path, macro(sink=0.8))
    assert figures["phase_margin_deg"] == pytest.approx(expected(SLOW)[0], abs=0.5), log
    figures, _ = run(tmp_path / "short", macro(sink=0.2))
    assert figures["phase_margin_deg"] == -999
    figures, _ = run(tmp_path / "source", macro(sink=0.2, side="p"))
    assert figures["source_margin_deg"] == -999
    assert figures["phase_margin_deg"] == pytest.approx(expected(SLOW)[0], abs=0.5)


def test_missing_probe_fails(tmp_path):
    netlist = macro().replace("iprobe_pmid 0 vcb_pmid dc 0 ac 0\n", "")
    figures, log = run(tmp_path, netlist)
    assert figures.get("source_margin_deg", -999) == -999
    assert re.search(r"error", log, re.I)


# ------------------------------------------------------------------------------
# Opened macro
# ------------------------------------------------------------------------------
sys.path.insert(0, str(ROOT / "tools"))
import open_booster  # noqa: E402

MACRO = """.subckt essmir_core VDD VSS ISNK0
xsinks VDD VSS VCL0 VCM0 VCH0 NL0 NM0 NH0 ISNK0 nsink_bank
xboost0 VDD VSS VBB OFF VX_LO NL0 NM0 NH0
+ VCL0 VCM0 VCH0 sink_boost
xboost1 VDD VSS VBB OFF VX_LO NL1 NM1 NH1 VCL1 VCM1 VCH1 sink_boost
.ends essmir_core
"""


def test_opened_macro_breaks_booster_zero_only():
    opened = open_booster.open_macro(MACRO, "macro")
    assert ".subckt essmir_open VDD VSS ISNK0 VCL0_OPEN VCL0 VCM0_OPEN VCM0 VCH0_OPEN VCH0" in opened
    assert "xboost0 VDD VSS VBB OFF VX_LO NL0 NM0 NH0 VCL0_OPEN VCM0_OPEN VCH0_OPEN sink_boost" in opened
    assert "xsinks VDD VSS VCL0 VCM0 VCH0 NL0 NM0 NH0 ISNK0 nsink_bank" in opened
    assert "xboost1 VDD VSS VBB OFF VX_LO NL1 NM1 NH1 VCL1 VCM1 VCH1 sink_boost" in opened
    assert opened.count("VCM0_OPEN") == 2


def test_opened_macro_names_another_booster():
    opened = open_booster.open_macro(MACRO, "macro", boosters=["xboost1"], name="essmir_open1")
    assert ".subckt essmir_open1 VDD VSS ISNK0 VCL1_OPEN VCL1 VCM1_OPEN VCM1 VCH1_OPEN VCH1" in opened
    assert "xboost0 VDD VSS VBB OFF VX_LO NL0 NM0 NH0 VCL0 VCM0 VCH0 sink_boost" in opened
    assert opened.rstrip().endswith(".ends essmir_open1")


@pytest.mark.parametrize("text", [
    MACRO.replace("xboost0", "xboostA"),
    MACRO.replace("xboost1", "xboost0"),
    MACRO.replace(".subckt essmir_core ", ".subckt other "),
    MACRO.replace("VCL0 VCM0 VCH0 sink_boost", "VCL0 VCL0 VCH0 sink_boost"),
    MACRO.replace("VCL0 VCM0 VCH0 sink_boost", "VCL0 VCM0 ISNK0 sink_boost"),
    "",
])
def test_opened_macro_refuses_other_netlists(text):
    with pytest.raises(open_booster.OpenError):
        open_booster.open_macro(text, "macro")


def test_opened_macro_keeps_ports_on_continuation_lines():
    text = MACRO.replace(".subckt essmir_core VDD VSS ISNK0", ".subckt essmir_core VDD VSS\n+ ISNK0 TRIM0")
    opened = open_booster.open_macro(text, "macro")
    assert ".subckt essmir_open VDD VSS ISNK0 TRIM0 VCL0_OPEN VCL0 VCM0_OPEN VCM0 VCH0_OPEN VCH0" in opened
    assert "+ ISNK0" not in opened


def test_opened_macro_takes_boosters_in_order():
    opened = open_booster.open_macro(MACRO, "macro", boosters=["xboost1", "xboost0"])
    assert (".subckt essmir_open VDD VSS ISNK0 VCL1_OPEN VCL1 VCM1_OPEN VCM1 VCH1_OPEN VCH1"
            " VCL0_OPEN VCL0 VCM0_OPEN VCM0 VCH0_OPEN VCH0") in opened
    with pytest.raises(open_booster.OpenError):
        open_booster.open_macro(MACRO, "macro", boosters=["xboost0", "xboost2"])


def test_opened_macro_of_the_project():
    opened = open_booster.open_macro((ROOT / "spice/essmir_core.spice").read_text(), "spice/essmir_core.spice",
                                     boosters=["xboost0", "xsboost0"])
    assert re.search(r"^xboost0 .* VCL0_OPEN VCM0_OPEN VCH0_OPEN sink_boost$", opened, re.M)
    assert re.search(r"^xsboost0 .* VSL0_OPEN VSM0_OPEN VSH0_OPEN source_boost$", opened, re.M)


# ------------------------------------------------------------------------------
# End trim codes on the 0.25 uA range
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("side, code", [("n", 0), ("n", 31), ("p", 0), ("p", 31)])
def test_trim_margin_takes_the_worse_end_code(tmp_path, side, code):
    figures, log = run(tmp_path, macro(trim=(side, code, None)))
    fast, slow = expected(FAST)[0], expected(SLOW)[0]
    worse, better = ("trim_margin_deg", "trim_source_margin_deg")[::1 if side == "n" else -1]
    assert figures[worse] == pytest.approx(fast, abs=0.5), log
    assert figures[better] == pytest.approx(slow, abs=0.5), log
    # the rows at code 16 do not see the end codes
    assert figures["phase_margin_deg"] == pytest.approx(slow, abs=0.5), log
    assert figures["source_margin_deg"] == pytest.approx(slow, abs=0.5), log


@pytest.mark.parametrize("side, failed, kept", [("n", "trim_margin_deg", "trim_source_margin_deg"),
                                               ("p", "trim_source_margin_deg", "trim_margin_deg")])
def test_trim_case_without_a_loop_fails(tmp_path, side, failed, kept):
    figures, log = run(tmp_path, macro(trim=(side, 31, -SLOW["g2"])))
    assert figures[failed] == -999, log
    assert figures[kept] == pytest.approx(expected(SLOW)[0], abs=0.5), log
    assert figures["phase_margin_deg"] == pytest.approx(expected(SLOW)[0], abs=0.5), log
