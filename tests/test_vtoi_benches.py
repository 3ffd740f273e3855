# ==============================================================================
# test_vtoi_benches.py              Tests of the loop and start-up measures
# ==============================================================================

import os
import pathlib
import re
import subprocess

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/osdi"


def control_block(bench):
    text = (ROOT / "benches" / bench).read_text()
    block = re.search(r"^\.control$.*?^\.endc$", text, re.S | re.M)
    assert block, f"no control block in {bench}"
    return block[0]


def simulate(tmp_path, netlist, bench, models=False):
    """Run a stand-in circuit under the control block of a bench."""
    init = ["set num_threads=1"] + [f"osdi {path}" for path in sorted(OSDI.glob("*.osdi"))]
    (tmp_path / ".spiceinit").write_text("\n".join(init) + "\n")
    header = f".lib {MODELS}/cornerMOSlv.lib mos_tt\n" if models else ""
    deck = tmp_path / "deck.sp"
    deck.write_text(f"stand-in circuit\n{header}{netlist}\n{control_block(bench)}\n.end\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", log, re.M)}
    return figures, log


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------
# Two transconductance stages with the follower gate load on the second, so a
# plain voltage ratio across the probe would read a different loop.
G1, R1, C1 = 100e-6, 1e6, 159e-12
G2, R2, C2, CLOAD = 100e-6, 100e3, 1e-12, 1e-12


def two_stage(g2=G2, vr=0.2):
    return f"""
vvr    vr  0 {vr}
vprobe vgf vgo dc 0 ac 1
iprobe 0   vgf dc 0 ac 0
g1 a 0 vgf 0 {G1}
r1 a 0 {R1}
c1 a 0 {C1}
g2 0 vgo a 0 {g2}
r2 vgo 0 {R2}
c2 vgo 0 {C2}
cl vgf 0 {CLOAD}
"""


def expected_margin():
    frequency = numpy.logspace(3, 8, 200001)
    omega = 2j * numpy.pi * frequency
    loop = G1 * R1 / (1 + omega * R1 * C1) * G2 * R2 / (1 + omega * R2 * (C2 + CLOAD))
    crossing = numpy.argmax(numpy.abs(loop) < 1)
    return 180 + numpy.degrees(numpy.angle(loop[crossing])), frequency[crossing] / 1e6


def test_loop_known_margin(tmp_path):
    figures, log = simulate(tmp_path, two_stage(), "loop.sp")
    margin, unity = expected_margin()
    assert 30 < margin < 70
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.5), log
    assert figures["unity_gain_mhz"] == pytest.approx(unity, rel=0.02)
    assert figures["dc_gain_db"] == pytest.approx(60, abs=0.1)

    # gain and phase against frequency for the datasheet
    frequency, gain_db, _, phase = numpy.loadtxt(tmp_path / "loop.txt", unpack=True)
    assert frequency[0] == pytest.approx(10) and frequency[-1] == pytest.approx(1e9)
    assert gain_db[0] == pytest.approx(60, abs=0.1)
    assert phase[0] == pytest.approx(0, abs=1)
    assert numpy.interp(unity * 1e6, frequency, gain_db) == pytest.approx(0, abs=0.2)
    assert numpy.interp(unity * 1e6, frequency, phase) == pytest.approx(margin - 180, abs=0.5)


def test_loop_doubled_gain_moves_crossing(tmp_path):
    figures, _ = simulate(tmp_path, two_stage(g2=2 * G2), "loop.sp")
    _, unity = expected_margin()
    assert figures["unity_gain_mhz"] > 1.3 * unity


def test_loop_positive_feedback_fails(tmp_path):
    figures, _ = simulate(tmp_path, two_stage(g2=-G2), "loop.sp")
    assert figures["phase_margin_deg"] == -999


def test_loop_without_gain_fails(tmp_path):
    figures, _ = simulate(tmp_path, two_stage(g2=G2 / 2000), "loop.sp")
    assert figures["phase_margin_deg"] == -999


def test_loop_dead_converter_fails(tmp_path):
    figures, _ = simulate(tmp_path, two_stage(vr=0.0), "loop.sp")
    assert figures["phase_margin_deg"] == -999


def test_loop_missing_probe_fails(tmp_path):
    netlist = two_stage().replace("iprobe 0   vgf dc 0 ac 0\n", "")
    figures, log = simulate(tmp_path, netlist, "loop.sp")
    assert "phase_margin_deg" not in figures or figures["phase_margin_deg"] == -999
    assert re.search(r"error", log, re.I)


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------
# Kit devices carry forced currents, so their ids at the end of the run are
# known, and VR follows a piecewise-linear trace.
PULLUP_NA, INJECTOR_NA, IMST_UA = 20, 7, 2.5


def start(trace, pullup=True):
    diode = "XMS0 d0 d0 vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1" if pullup else ""
    return f"""
.subckt stage vdd vss
{diode}
i0 d0 vss {PULLUP_NA}n
XMS3 d3 d3 vss vss sg13_lv_nmos w=0.15u l=4u ng=1
i3 vdd d3 {INJECTOR_NA}n
.ends
.subckt converter vdd vss
vvr vr vss pwl({trace})
xstage vdd vss stage
.ends
vdd  vdd  0 1.2
vsrc vsrc 0 0.2
xdut vdd 0 converter
XMNR imst imst 0 0 sg13_lv_nmos w=16u l=4u ng=16
imst vdd imst {IMST_UA}u
"""


def test_startup_known_crossing(tmp_path):
    figures, log = simulate(tmp_path, start("0 0 10u 0.2 40u 0.2"), "startup.sp", models=True)
    assert figures["t90_us"] == pytest.approx(9.0, abs=0.03), log
    assert figures["vr_final_mv"] == pytest.approx(200, abs=0.1)
    assert figures["startup_branch_na"] == pytest.approx(PULLUP_NA + INJECTOR_NA, rel=0.02)

    # supply and IMST against time for the datasheet
    table = numpy.loadtxt(tmp_path / "startup.txt", ndmin=2)
    assert table.shape[1] == 4 and table[-1, 0] == pytest.approx(40e-6)
    assert numpy.allclose(table[:, 1], 1.2)
    assert table[-1, 3] == pytest.approx(IMST_UA * 1e-6, rel=1e-3)


def test_startup_takes_first_crossing(tmp_path):
    early = "0 0 3u 0.18 4u 0.2 5u 0.1 8u 0.18 9u 0.2 40u 0.2"
    late = "0 0 3u 0.1 5u 0.05 8u 0.18 9u 0.2 40u 0.2"
    first, _ = simulate(tmp_path, start(early), "startup.sp", models=True)
    second, _ = simulate(tmp_path, start(late), "startup.sp", models=True)
    assert first["t90_us"] == pytest.approx(3.0, abs=0.03)
    assert second["t90_us"] == pytest.approx(8.0, abs=0.03)


def test_startup_never_reaching_fails(tmp_path):
    figures, _ = simulate(tmp_path, start("0 0 10u 0.17 40u 0.17"), "startup.sp", models=True)
    assert figures["t90_us"] == 1000


def test_startup_missing_device_fails(tmp_path):
    figures, log = simulate(tmp_path, start("0 0 10u 0.2 40u 0.2", pullup=False),
                            "startup.sp", models=True)
    assert "startup_branch_na" not in figures
    assert re.search(r"^Error", log, re.M)


# ------------------------------------------------------------------------------
# Start-up from the held state
# ------------------------------------------------------------------------------
def released(trace):
    """A stand-in converter whose inner node VR follows a PWL trace."""
    return f"""
.subckt converter out
vtrace vr 0 pwl({trace})
rout vr out 1k
.ends
.subckt macro out
xvtoi out converter
.ends
xdut out macro
rload out 0 1meg
"""


def test_held_start_known_crossing(tmp_path):
    # released at 5 us, VR crosses 0.18 V at 5 + 0.9 * 2 us
    figures, log = simulate(tmp_path, released("0 0 5u 0 7u 0.2 45u 0.2"), "startup_held.sp")
    assert figures["t90_held_us"] == pytest.approx(1.8, abs=0.02), log
    assert figures["vr_held_end_mv"] == pytest.approx(200, abs=0.1)


def test_held_start_ignores_crossing_before_release(tmp_path):
    trace = "0 0 1u 0.2 3u 0.2 4u 0 10u 0 12u 0.2 45u 0.2"
    figures, log = simulate(tmp_path, released(trace), "startup_held.sp")
    assert figures["t90_held_us"] == pytest.approx(5 + 1.8, abs=0.02), log


def test_held_start_never_starting_fails(tmp_path):
    figures, _ = simulate(tmp_path, released("0 0 45u 0.001"), "startup_held.sp")
    assert figures.get("t90_held_us", 1e6) > 1e5
