# ==============================================================================
# test_own_rules.py            Known cases for the own rule script
# ==============================================================================
import math
import pathlib
import re
import subprocess
import sys

import pytest

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))

from rule_report import RULES, ReportError, read_report

ROOT   = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "rules" / "essmir_own.drc"


LAYERS = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "pSD":       (14, 0),
    "NWell":     (31, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

# Cases sit on a 300 um pitch, far beyond the 20 um tie reach
PITCH = 300.0


def segment_distance(first, second):
    """Least distance between two segments that do not cross."""
    def point_to_segment(point, segment):
        (ax, ay), (bx, by) = segment
        dx, dy = bx - ax, by - ay
        length = dx * dx + dy * dy
        t = 0.0 if length == 0 else max(0.0, min(1.0, ((point[0] - ax) * dx + (point[1] - ay) * dy) / length))
        return math.hypot(point[0] - ax - t * dx, point[1] - ay - t * dy)

    return min([point_to_segment(point, second) for point in first]
               + [point_to_segment(point, first) for point in second])


def polygon_area(points):
    return abs(sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1)
                   in zip(points, points[1:] + points[:1]))) / 2


def marker_box(marker):
    xs = [x for part in marker for x, _ in part]
    ys = [y for part in marker for _, y in part]
    return min(xs), min(ys), max(xs), max(ys)


# ------------------------------------------------------------------------------
# Drawn cases
# ------------------------------------------------------------------------------
# Each case draws boxes (layer, x0, y0, x1, y1) about its own origin and
# names the rules that must flag it, with the spacing or the flagged N+ area
# expected. A tie case is named by the distance from the tie to the furthest
# N+ point.
def nmos(boxes):
    return boxes + [("Activ", 0, 0, 2, 4), ("GatPoly", 0.8, -0.2, 1.2, 4.2)]


def ptap(x0, y0, x1, y1):
    return [("Activ", x0, y0, x1, y1), ("pSD", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)]


def lines(layer, wide, narrow, gap, run, run_narrow=None, below=False):
    """A wide line beside a narrow one along x, both starting at x = 0."""
    run_narrow = run if run_narrow is None else run_narrow
    if below:
        return [(layer, 0, 0, run, wide), (layer, 0, -gap - narrow, run_narrow, -gap)]
    return [(layer, 0, 0, run, wide), (layer, 0, wide + gap, run_narrow, wide + gap + narrow)]


def slanted(distance, degrees):
    """A 1 um N+ square and a tie whose near corner lies at the given
    distance and angle from the far corner of the N+."""
    x = round(distance * math.cos(math.radians(degrees)), 3)
    y = round(distance * math.sin(math.radians(degrees)), 3)
    return [("Activ", 0, 0, 1, 1)] + ptap(x, y, x + 1, y + 1)


def notch(layer, wide, narrow, gap, run):
    """One polygon: a wide arm and a narrow arm joined at their right ends."""
    return lines(layer, wide, narrow, gap, run) + [(layer, run, 0, run + wide, wide + gap + narrow)]


CASES = {
    # name                (boxes, flagged rules, {rule: spacing or area})
    "tie_19_right":       (nmos(ptap(19, 0, 20, 4)),                       set(),           {}),
    "tie_21_right":       (nmos(ptap(21, 0, 22, 4)),                       {"LU.b"},        {"LU.b": 4.0}),
    "tie_19_left":        (nmos(ptap(-18, 0, -17, 4)),                     set(),           {}),
    "tie_21_left":        (nmos(ptap(-20, 0, -19, 4)),                     {"LU.b"},        {"LU.b": 4.0}),
    "tie_19.5_at_45":     (slanted(19.5, 45),                              set(),           {}),
    "tie_20.5_at_45":     (slanted(20.5, 45),                              {"LU.b"},        {}),
    "tie_19.5_at_22.5":   (slanted(19.5, 22.5),                            set(),           {}),
    "tie_20.5_at_22.5":   (slanted(20.5, 22.5),                            {"LU.b"},        {}),
    "strip_30":           ([("Activ", 0, 0, 30, 1)] + ptap(-2, 0, -1, 1),  {"LU.b"},        {"LU.b": 11.0}),
    "tie_in_nwell":       (nmos(ptap(10, 0, 11, 4)
                                + [("NWell", 9, -1, 12, 5)]),              {"LU.b"},        {"LU.b": 8.0}),
    "no_tie":             (nmos([]),                                       {"LU.b"},        {"LU.b": 8.0}),
    "ntap_in_nwell":      ([("Activ", 0, 0, 2, 4),
                            ("NWell", -1, -1, 3, 5)],                     set(),           {}),

    "m1_0.21":            (lines("Metal1", 0.4, 0.16, 0.21, 5),             {"M1.wide"},     {"M1.wide": 0.21}),
    "m1_0.23":            (lines("Metal1", 0.4, 0.16, 0.23, 5),             set(),           {}),
    "m1_width_0.3":       (lines("Metal1", 0.3, 0.16, 0.21, 5),             set(),           {}),
    "m2_0.23":            (lines("Metal2", 0.5, 0.2, 0.23, 5),              {"M2.wide"},     {"M2.wide": 0.23}),
    "m2_0.23_below":      (lines("Metal2", 0.5, 0.2, 0.23, 5, below=True),  {"M2.wide"},     {"M2.wide": 0.23}),
    "m2_0.25":            (lines("Metal2", 0.5, 0.2, 0.25, 5),              set(),           {}),
    "m2_run_0.8":         (lines("Metal2", 0.5, 0.2, 0.23, 5, 0.8),         set(),           {}),
    "m2_width_0.35":      (lines("Metal2", 0.35, 0.2, 0.23, 5),             set(),           {}),
    "m2_both_wide_0.23":  (lines("Metal2", 0.5, 0.5, 0.23, 5),              {"M2.wide"},     {"M2.wide": 0.23}),
    "m2_both_wide_0.25":  (lines("Metal2", 0.5, 0.5, 0.25, 5),              set(),           {}),
    "m2_notch_0.23":      (notch("Metal2", 0.5, 0.2, 0.23, 5),              {"M2.wide"},     {"M2.wide": 0.23}),
    "m4_0.23":            (lines("Metal4", 0.5, 0.2, 0.23, 5),              {"M4.wide"},     {"M4.wide": 0.23}),

    "m3_wide10_0.5":      (lines("Metal3", 12, 0.5, 0.5, 15),               {"M3.wide10"},   {"M3.wide10": 0.5}),
    "m3_wide10_0.65":     (lines("Metal3", 12, 0.5, 0.65, 15),              set(),           {}),
    "m5_wide10_0.5":      (lines("Metal5", 12, 0.5, 0.5, 15),               {"M5.wide10"},   {"M5.wide10": 0.5}),
    "m3_run_9_0.5":       (lines("Metal3", 12, 0.5, 0.5, 15, 9),            set(),           {}),

    "tm2_4.9":            (lines("TopMetal2", 6, 2, 4.9, 60),               {"TM2.wide"},    {"TM2.wide": 4.9}),
    "tm2_5.1":            (lines("TopMetal2", 6, 2, 5.1, 60),               set(),           {}),
    "tm2_run_40_4.9":     (lines("TopMetal2", 6, 2, 4.9, 60, 40),           set(),           {}),
}


def origin(index):
    return (index % 6) * PITCH, (index // 6) * PITCH


def write_cases(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    indices = {name: layout.layer(*number) for name, number in LAYERS.items()}
    for index, (boxes, _, _) in enumerate(CASES.values()):
        x, y = origin(index)
        for layer, x0, y0, x1, y1 in boxes:
            top.shapes(indices[layer]).insert(db.DBox(x + x0, y + y0, x + x1, y + y1))
    layout.create_cell("EMPTY")
    layout.write(str(path))
    return path


def run_rules(folder, gds, top_cell="TOP", report="report.lyrdb"):
    command = ["klayout", "-b", "-r", str(SCRIPT), "-rd", f"input={gds}", "-rd", f"report={report}"]
    if top_cell is not None:
        command += ["-rd", f"top_cell={top_cell}"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=300)
    return result, folder / report


@pytest.fixture(scope="module")
def workspace(tmp_path_factory):
    folder = tmp_path_factory.mktemp("own_rules")
    (folder / "layouts").mkdir()
    return folder, write_cases(folder / "layouts" / "cases.gds")


# Paths are given relative to the working folder, where the report must land
@pytest.fixture(scope="module")
def markers(workspace):
    folder, _ = workspace
    result, report = run_rules(folder, "layouts/cases.gds")
    assert result.returncode == 0, result.stdout + result.stderr
    return read_report(report, RULES)


# ------------------------------------------------------------------------------
# Verdicts
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name", CASES)
def test_case_verdict(markers, name):
    index = list(CASES).index(name)
    x, y = origin(index)
    _, flagged, figures = CASES[name]

    local = {}
    for rule, found in markers.items():
        for marker in found:
            x0, y0, x1, y1 = marker_box(marker)
            if x - PITCH / 2 < x0 and x1 < x + PITCH / 2 and y - PITCH / 2 < y0 and y1 < y + PITCH / 2:
                local.setdefault(rule, []).append(marker)
    assert set(local) == flagged

    for rule, expected in figures.items():
        if rule == "LU.b":
            area = sum(polygon_area(marker[0]) for marker in local[rule])
            assert area == pytest.approx(expected, abs=0.02)
        else:
            spacing = min(segment_distance(*marker) for marker in local[rule])
            assert spacing == pytest.approx(expected, abs=0.001)


def test_no_stray_marker(markers):
    names = list(CASES)
    for rule, found in markers.items():
        for marker in found:
            x0, y0, x1, y1 = marker_box(marker)
            column, row = round((x0 + x1) / 2 / PITCH), round((y0 + y1) / 2 / PITCH)
            index = row * 6 + column
            assert 0 <= column < 6 and 0 <= index < len(names), (rule, marker)
            assert rule in CASES[names[index]][1], (rule, names[index])


# ------------------------------------------------------------------------------
# Inputs that must stop the run
# ------------------------------------------------------------------------------
def assert_stopped(result, report, reason):
    log = result.stdout + result.stderr
    assert result.returncode != 0, log
    assert not report.exists()
    assert re.search(reason, log, re.I), log


def test_missing_input_fails(tmp_path):
    result, report = run_rules(tmp_path, tmp_path / "absent.gds")
    assert_stopped(result, report, r"absent\.gds can't be read")


def test_garbled_input_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_text("this is no stream file\n" * 20)
    result, report = run_rules(tmp_path, gds)
    assert_stopped(result, report, r"unknown format")


def test_truncated_input_fails(tmp_path, workspace):
    _, whole = workspace
    gds = tmp_path / "truncated.gds"
    data = whole.read_bytes()
    gds.write_bytes(data[: len(data) // 2])
    result, report = run_rules(tmp_path, gds)
    assert_stopped(result, report, r"end-of-file")


@pytest.mark.parametrize("top_cell, reason", [
    (None,     r"no top cell given"),
    ("ABSENT", r"ABSENT not found"),
    ("EMPTY",  r"EMPTY has no shapes"),
])
def test_unusable_top_cell_fails(tmp_path, workspace, top_cell, reason):
    _, gds = workspace
    result, report = run_rules(tmp_path, gds, top_cell=top_cell)
    assert_stopped(result, report, reason)


# ------------------------------------------------------------------------------
# Report reader
# ------------------------------------------------------------------------------
REPORT = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories>
  <category><name>M2.wide</name></category>
  <category><name>LU.b</name></category>
 </categories>
 <items>
  <item><category>'M2.wide'</category><cell>TOP</cell>
   <values><value>edge-pair: (5,0.73;0,0.73)/(0,0.5;5,0.5)</value></values></item>
  <item><category>'LU.b'</category><cell>TOP</cell>
   <values><value>polygon: (0,0;0,4;1,4;1,0)</value></values></item>
 </items>
</report-database>
"""


def test_reader_known_report(tmp_path):
    path = tmp_path / "known.lyrdb"
    path.write_text(REPORT)
    found = read_report(path, ("M2.wide", "LU.b"))
    assert segment_distance(*found["M2.wide"][0]) == pytest.approx(0.23)
    assert polygon_area(found["LU.b"][0][0]) == pytest.approx(4.0)


def test_reader_missing_report(tmp_path):
    with pytest.raises(ReportError):
        read_report(tmp_path / "absent.lyrdb", RULES)


def test_reader_missing_category(tmp_path):
    path = tmp_path / "partial.lyrdb"
    path.write_text(REPORT)
    with pytest.raises(ReportError, match="M1.wide"):
        read_report(path, ("M2.wide", "LU.b", "M1.wide"))


def test_reader_garbled_report(tmp_path):
    path = tmp_path / "garbled.lyrdb"
    path.write_text(REPORT[: len(REPORT) // 2])
    with pytest.raises(ReportError):
        read_report(path, ("M2.wide",))


def full_report(markers):
    names = "".join(f"  <category><name>{rule}</name></category>\n" for rule in RULES)
    items = "".join(f"  <item><category>'{rule}'</category><cell>TOP</cell>\n"
                    f"   <values><value>polygon: (0,0;0,1;1,1;1,0)</value></values></item>\n"
                    for rule in markers)
    return (f'<?xml version="1.0" encoding="utf-8"?>\n<report-database>\n <categories>\n{names}'
            f' </categories>\n <items>\n{items} </items>\n</report-database>\n')


@pytest.mark.parametrize("markers, code", [((), 0), (("LU.b",), 1), (("TM2.wide", "M3.wide"), 1)])
def test_count_exit_code(tmp_path, capsys, markers, code):
    import rule_report

    path = tmp_path / "cell.lyrdb"
    path.write_text(full_report(markers))
    assert rule_report.main([str(path)]) == code
    printed = capsys.readouterr().out
    for rule in RULES:
        assert f"{rule} {1 if rule in markers else 0}" in printed


def test_count_fails_without_report(tmp_path):
    import rule_report

    assert rule_report.main([str(tmp_path / "absent.lyrdb")]) == 2
    assert rule_report.main([]) == 2
    garbled = tmp_path / "garbled.lyrdb"
    garbled.write_text(full_report(())[:80])
    assert rule_report.main([str(garbled)]) == 2
