# ==============================================================================
# test_draw_core.py             Unit split and row order of the core layout
# ==============================================================================
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "layout"))
import draw_core  # noqa: E402


def device(name, w, ng, l="1u"):
    return dict(name=name, kind="nmos", nets=["D", "G", "S", "VSS"], body=None,
                params=[f"w={w}", f"l={l}", f"ng={ng}"], reason="")


def test_centroid_order_is_symmetric_for_every_sink():
    order = draw_core.centroid_order({"A": 4, "B": 4, "C": 4, "D": 4})
    assert order == list("ABCDDCBAABCDDCBA")


def test_centroid_order_puts_odd_unit_in_middle():
    order = draw_core.centroid_order({"M1": 6, "M2": 1})
    assert order == ["M1"] * 3 + ["M2"] + ["M1"] * 3


def test_unit_split_keeps_width_length_and_fingers():
    unit, fingers = draw_core.units_of(device("MB0H", "24u", 4))
    assert (unit["width"], unit["length"], fingers) == (6000, 1000, 4)
    assert unit["nets"] == ("S", "G", "D")


@pytest.mark.parametrize("w, ng", [("4.4u", 16), ("0.1u", 1), ("1u", 3)])
def test_unit_split_refuses_illegal_fingers(w, ng):
    with pytest.raises(draw_core.DrawError):
        draw_core.units_of(device("MX", w, ng))


def test_rows_wrap_into_equal_centroid_rows():
    devices = [device(f"MC{n}H", "240u", 16, l="10u") for n in range(4)]
    rows = draw_core.plan_rows(devices, lambda kind, width, length: 20000)
    assert len(rows) == 4
    for row in rows:
        assert row["names"] == ["dummy"] + [f"MC{n}H" for n in "0123321001233210"] + ["dummy"]
