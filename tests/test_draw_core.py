# ==============================================================================
# test_draw_core.py             Row, trim and capacitor plans of the core layout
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


# ------------------------------------------------------------------------------
# Row folding
# ------------------------------------------------------------------------------
def folding_sinks():
    return [device("MNA", "0.5u", 1, l="25u"), device("MN1", "1.5u", 3, l="25u"),
            device("MN2", "1.5u", 3, l="25u")]


def long_pitch(kind, width, length):
    return 30000 if length == 25000 else 20000


def test_fold_mirrors_the_pair_between_rows():
    rows = draw_core.fold_rows({"MNA": 1, "MN1": 3, "MN2": 3}, 3)
    assert rows == [["MN1", "MN2"], ["MN2", "MNA", "MN1"], ["MN1", "MN2"]]


def test_fold_keeps_rows_symmetric_where_counts_allow():
    rows = draw_core.fold_rows({"A": 4, "B": 4, "C": 1}, 2)
    assert [len(row) for row in rows] == [5, 4]
    assert all(row == row[::-1] for row in rows)
    assert all(row.count("A") == row.count("B") for row in rows)


def test_fold_of_one_row_is_the_centroid_order():
    counts = {"M1": 6, "M2": 1}
    assert draw_core.fold_rows(counts, 1) == [draw_core.centroid_order(counts)]


@pytest.mark.parametrize("rows, counts", [(0, {"A": 2}), (3, {"A": 2}), (1, {"A": 0, "B": 2})])
def test_fold_refuses_impossible_row_counts(rows, counts):
    with pytest.raises(draw_core.DrawError):
        draw_core.fold_rows(counts, rows)


def test_wide_group_folds_into_rows_with_end_dummies():
    devices = folding_sinks() + [device("MNB", "0.3u", 1, l="20u")]
    rows = draw_core.plan_rows(devices, long_pitch)
    sinks = [row["names"] for row in rows if row["length"] == 25000]
    assert [len(names) - 2 for names in sinks] == [2, 2, 2, 1]
    assert all(names[0] == names[-1] == "dummy" and "dummy" not in names[1:-1] for names in sinks)
    assert sorted(n for names in sinks for n in names[1:-1]) == ["MN1"] * 3 + ["MN2"] * 3 + ["MNA"]


def test_fold_target_is_the_widest_other_row_in_either_order():
    narrow = [device("MNB", "0.3u", 1, l="20u")]
    wide = [device("MNC", "2u", 4, l="20u")]
    for others in (narrow + wide, wide + narrow):
        rows = draw_core.plan_rows(folding_sinks() + others, long_pitch)
        assert sum(row["length"] == 25000 for row in rows) == 2


def test_group_as_wide_as_the_others_stays_one_row():
    devices = folding_sinks() + [device("MNB", "1.8u", 6, l="20u")]
    rows = draw_core.plan_rows(devices, long_pitch)
    assert [row["names"] for row in rows if row["length"] == 25000] == \
        [["dummy", "MN1", "MN2", "MNA", "MN1", "MN2", "MN2", "MN1", "dummy"]]


def test_single_group_never_folds():
    rows = draw_core.plan_rows(folding_sinks(), long_pitch)
    assert len(rows) == 1


# ------------------------------------------------------------------------------
# MIM capacitors
# ------------------------------------------------------------------------------
def capacitor(name, plus, minus, w="14u", l="59.3u"):
    return dict(name=name, kind="cmim", nets=[plus, minus], body=None, params=[f"w={w}", f"l={l}"], reason="")


def test_capacitors_stay_out_of_the_rows():
    devices = folding_sinks() + [capacitor("C1", "VCB", "VSS")]
    rows = draw_core.plan_rows(devices, long_pitch)
    assert all("C1" not in row["names"] for row in rows)
    planned = draw_core.plan_capacitors(devices)
    assert planned == [dict(name="C1", width=14000, length=59300, plus="VCB", minus="VSS")]


def test_capacitors_stack_right_of_the_block_with_risers_per_net():
    planned = draw_core.plan_capacitors([capacitor("C1A", "VCB", "VSS"), capacitor("C1B", "VCB", "VSS"),
                                         capacitor("C2", "X", "VSS", l="10u")])
    placed = draw_core.place_capacitors(planned, 100000)
    assert all(c["x"] > 100000 + draw_core.CAP_GAP for c in placed)
    assert [c["y"] for c in placed] == [1600, 64100, 126600]
    risers = {(d["plate"], d["net"]): d["x"] for c in placed for d in c["drops"]}
    assert risers == {("plus", "VCB"): 102000, ("plus", "X"): 104000, ("minus", "VSS"): 106000}
    for c in placed:
        minus, plus = c["drops"]
        assert (minus["net"], plus["net"]) == (c["minus"], c["plus"])
        assert c["y"] < minus["y"] < plus["y"] < c["y"] + c["length"]
        assert max(d["x"] for d in c["drops"]) < c["x"] - draw_core.MIM_ENCLOSE


@pytest.mark.parametrize("params", [["w=14u"], ["w=14u", "l=abc"], ["w=14u", "l=500u"],
                                    ["w=1u", "l=10u"], ["w=14.005u", "l=10u"]])
def test_capacitor_plan_refuses_garbled_or_illegal_sizes(params):
    device = capacitor("C1", "VCB", "VSS")
    device["params"] = params
    with pytest.raises(draw_core.DrawError):
        draw_core.plan_capacitors([device])


# ------------------------------------------------------------------------------
# Trim blocks
# ------------------------------------------------------------------------------
def trim_range(sinks=2, replica=4, letter="L"):
    devices = []
    for sink in range(sinks):
        node = f"N{letter}{sink}"
        for bit, count in ((1, 2), (0, 1)):
            source = f"T{node}_{bit}"
            devices.append(dict(name=f"MT{sink}{letter}{bit}", kind="nmos", nets=[node, "VGT", source, "VSS"],
                                body=None, params=[f"w={0.15 * count:g}u", "l=120u", f"ng={count}"], reason=""))
            devices.append(dict(name=f"MW{sink}{letter}{bit}", kind="nmos", nets=[source, f"TRIM{sink}_{bit}", "VSS", "VSS"],
                                body=None, params=["w=0.3u", "l=0.13u", "ng=1"], reason=""))
    devices.append(dict(name=f"MR{letter}", kind="nmos", nets=["VGT", "VGT", "VSS", "VSS"], body=None,
                        params=[f"w={0.15 * replica:g}u", "l=120u", f"ng={replica}"], reason=""))
    return devices


def test_trim_groups_share_the_replica_in_centroid_order():
    (trim,), taken = draw_core.plan_trim(trim_range() + [device("MB0L", "1.8u", 3)])
    assert trim["groups"] == [["MT0L1", "MRL", "MT0L0", "MRL", "MT0L1"], ["MT1L1", "MRL", "MT1L0", "MRL", "MT1L1"]]
    assert trim["switches"] == [["MW0L1", "MW0L0"], ["MW1L1", "MW1L0"]]
    assert trim["drains"] == {"NL0", "NL1"} and trim["gate"] == "VGT"
    assert "MB0L" not in taken and "MRL" in taken


def test_replica_of_another_cell_is_left_alone():
    assert draw_core.plan_trim([device("MRL", "16u", 2)]) == ([], set())


@pytest.mark.parametrize("change", ["no replica", "short replica", "other length", "orphan switch"])
def test_trim_plan_refuses_broken_blocks(change):
    devices = trim_range()
    if change == "no replica":
        devices = devices[:-1]
    elif change == "short replica":
        devices = trim_range(sinks=4, replica=3)
    elif change == "other length":
        devices[0]["params"][1] = "l=100u"
    else:
        devices.append(dict(devices[1], name="MW7L0"))
    with pytest.raises(draw_core.DrawError):
        draw_core.plan_trim(devices)


def bank_cells(sinks=4):
    return [{f"MT{sink}H{bit}": 2 ** bit for bit in range(5)} for sink in range(sinks)]


def mirrored_outside_the_middle(order):
    middle = sum(order.count(name) % 2 for name in set(order))
    outer = (len(order) - middle) // 2
    return order[:outer] == order[::-1][:outer]


def test_replica_that_divides_takes_equal_shares():
    groups = draw_core.share_replica(bank_cells(), "MRH", 28)
    assert [group.count("MRH") for group in groups] == [7, 7, 7, 7]
    assert all(mirrored_outside_the_middle(group) for group in groups)
    (trim,), _ = draw_core.plan_trim(trim_range(sinks=4, replica=8))
    assert [group.count("MRL") for group in trim["groups"]] == [2, 2, 2, 2]


def test_uneven_replica_leaves_the_short_share_inside():
    groups = draw_core.share_replica(bank_cells(), "MRH", 27)
    shares = [group.count("MRH") for group in groups]
    assert sorted(shares) == [6, 7, 7, 7] and shares.index(6) in (1, 2)
    assert all(mirrored_outside_the_middle(group) for group in groups)
    assert all(group.count(f"MT{sink}H4") == 16 for sink, group in enumerate(groups))
    (trim,), _ = draw_core.plan_trim(trim_range(sinks=4, replica=7))
    shares = [group.count("MRL") for group in trim["groups"]]
    assert sorted(shares) == [1, 2, 2, 2] and shares.index(1) in (1, 2)


def test_uneven_replica_centroid_beats_every_other_even_split():
    def worst(groups):
        places, x = {}, 0
        for group in groups:
            for k, name in enumerate(group):
                places.setdefault(name, []).append(x + k + 1)
            x += len(group) + 2
        replica = sum(places["MRH"]) / 27
        return max(abs(sum(place for name in cells for place in places[name]) / 31 - replica)
                   for cells in bank_cells())

    chosen = worst(draw_core.share_replica(bank_cells(), "MRH", 27))
    for short in range(4):
        shares = [6 if sink == short else 7 for sink in range(4)]
        plain = [draw_core.centroid_order({**cells, "MRH": share}) for cells, share in zip(bank_cells(), shares)]
        assert chosen <= worst(plain) + 1e-9


def test_replica_shorter_than_the_sink_count_fails():
    with pytest.raises(draw_core.DrawError):
        draw_core.share_replica(bank_cells(), "MRH", 3)


def test_tracks_are_shared_only_between_spans_apart():
    spans = {"A": (0, 5000), "B": (5800, 9000), "C": (4000, 7000), "D": (5700, 6000)}
    assert draw_core.pack_tracks(spans, 800) == {"A": 0, "C": 1, "D": 2, "B": 0}


def test_track_packing_refuses_a_reversed_span():
    with pytest.raises(draw_core.DrawError):
        draw_core.pack_tracks({"A": (5000, 0)}, 800)


# ------------------------------------------------------------------------------
# Composite partial units
# ------------------------------------------------------------------------------
def mos(name, drain, gate, source, w, ng, l):
    return dict(name=name, kind="nmos", nets=[drain, gate, source, "VSS"], body=None,
                params=[f"w={w}", f"l={l}", f"ng={ng}"], reason="")


def segment(sink, letter="M", unit=0.6, l="10u"):
    node, inner, gate = f"N{letter}{sink}", f"XN{letter}{sink}", f"VGN_{letter}"
    return [mos(f"MB{sink}{letter}", node, gate, "VSS", f"{3 * unit:g}u", 3, l),
            mos(f"MF{sink}{letter}", node, gate, inner, f"{unit:g}u", 1, l),
            mos(f"MQ{sink}{letter}", inner, gate, "VSS", f"{6 * unit:g}u", 6, l)]


def test_composite_node_joins_the_finger_to_the_six_units():
    nodes = draw_core.plan_composites(segment(0) + segment(1) + [device("MB2M", "1.8u", 3)])
    assert nodes == {"MF0M": "XNM0", "MQ0M": "XNM0", "MF1M": "XNM1", "MQ1M": "XNM1"}


@pytest.mark.parametrize("change", ["no units under", "two fingers", "other width", "other gate",
                                    "open series", "units to the drain"])
def test_broken_composite_fails(change):
    devices = segment(0)
    finger, under = devices[1], devices[2]
    if change == "no units under":
        devices.remove(under)
    elif change == "two fingers":
        finger["params"] = ["w=1.2u", "l=10u", "ng=2"]
    elif change == "other width":
        under["params"] = ["w=3.9u", "l=10u", "ng=6"]
    elif change == "other gate":
        under["nets"][1] = "VGN_HI"
    elif change == "open series":
        under["nets"][0] = "XNM9"
    else:
        under["nets"][2] = "NM0"
    with pytest.raises(draw_core.DrawError):
        draw_core.plan_composites(devices)


def test_flat_segment_row_is_one_unit_over_six_about_one_centre():
    devices = [part for sink in range(4) for part in segment(sink, "H", unit=6, l="1u")]
    (row,) = draw_core.plan_rows(devices, lambda kind, width, length: 2280)
    names, nets = row["names"][1:-1], dict(zip(row["names"], row["nets"]))
    assert len(names) == 40
    for sink in range(4):
        assert [names.count(f"M{role}{sink}H") for role in "BFQ"] == [3, 1, 6]
        assert nets[f"MF{sink}H"] == (f"XNH{sink}", "VGN_H", f"NH{sink}")
        assert nets[f"MQ{sink}H"] == ("VSS", "VGN_H", f"XNH{sink}")
        places = [k for k, name in enumerate(names) if name[2] == str(sink)]
        assert len(places) == 10 and sum(places) * 2 == len(places) * (len(names) - 1)
    for k, name in enumerate(names):
        if not name.startswith("MF") and names.count(name) % 2 == 0:
            assert names[len(names) - 1 - k] == name


def test_centroid_grid_mirrors_pairs_through_the_centre():
    counts = {"MB0": 3, "MF0": 1, "MQ0": 6, "MB1": 3, "MF1": 1, "MQ1": 6}
    grid = draw_core.centroid_grid(counts, 2)
    assert [len(row) for row in grid] == [10, 10]
    cells = {(r, c): name for r, row in enumerate(grid) for c, name in enumerate(row)}
    for name, count in counts.items():
        places = [cell for cell, other in cells.items() if other == name]
        assert len(places) == count
        if count % 2 == 0:
            assert sorted((1 - r, 9 - c) for r, c in places) == sorted(places)
    for sink in "01":
        places = [cell for cell, name in cells.items() if name[2] == sink]
        assert sum(r for r, _ in places) * 2 == len(places) and sum(c for _, c in places) * 2 == len(places) * 9


def test_centroid_grid_of_one_row_without_single_units_is_the_centroid_order():
    counts = {"A": 4, "B": 2, "C": 6}
    assert draw_core.centroid_grid(counts, 1) == [draw_core.centroid_order(counts)]
    with pytest.raises(draw_core.DrawError):
        draw_core.centroid_grid(counts, 5)


def test_long_segment_units_stand_upright():
    devices = [part for sink in range(2) for part in segment(sink)] + [device("MC0M", "5u", 1, l="5u")]
    rows = draw_core.plan_rows(devices, lambda kind, width, length: 11280)
    upright = [row for row in rows if row.get("upright")]
    assert len(upright) == 1 and upright[0]["nodes"] == {"XNM0", "XNM1"}
    assert [row["names"] for row in rows if not row.get("upright")] == [["dummy", "MC0M", "dummy"]]


def turned_unit(kind, width, length):
    return dict(sheet_pitch=width + 210, overhang=340, active=draw_core.db.Box(0, 0, width, length + 680))


def test_upright_pair_of_rows_keeps_composite_nodes_in_the_shared_channel():
    devices = [part for sink in range(4) for part in segment(sink, unit=6.4)]
    (group,) = draw_core.plan_rows(devices, lambda kind, width, length: 11280)
    stack = draw_core.upright_stack(group, turned_unit, target=146000)
    assert [len(row["units"]) for row in stack] == [22, 22]
    assert [(row["shared"], row["covered"]) for row in stack] == [(False, True), (True, False)]
    outer = {u["bottom"] for u in stack[0]["units"]} | {u["top"] for u in stack[1]["units"]}
    shared = {u["top"] for u in stack[0]["units"]} | {u["bottom"] for u in stack[1]["units"]}
    assert {f"XNM{sink}" for sink in range(4)} <= shared and not any(net.startswith("XN") for net in outer)
    assert {f"NM{sink}" for sink in range(4)} <= outer and "NM0" not in shared
    assert stack[0]["drains"] | stack[1]["drains"] >= {"NM0", "XNM0"}


def test_upright_group_takes_the_row_count_nearest_the_target():
    devices = [part for sink in range(4) for part in segment(sink, unit=6.4)]
    (group,) = draw_core.plan_rows(devices, lambda kind, width, length: 11280)
    assert len(draw_core.upright_stack(group, turned_unit, target=300000)) == 1
    assert len(draw_core.upright_stack(group, turned_unit, target=80000)) == 4


# ------------------------------------------------------------------------------
# Capacitors beside the rows
# ------------------------------------------------------------------------------
def test_free_spots_lie_beside_the_narrow_rows_only():
    bands = [(0, 10000, 100000), (10000, 50000, 30000), (50000, 60000, 100000)]
    spots = draw_core.free_spots(bands, (40000, 35000), 60000, 100000)
    assert spots == [(30000, 10000), (30000, 15000)]
    assert draw_core.free_spots(bands, (80000, 35000), 60000, 100000) == []


def test_capacitor_is_drawn_inside_the_block_beside_narrow_rows():
    devices = [part for sink in range(2) for part in segment(sink, "H", unit=6, l="1u")]
    devices += [mos(f"MC{sink}H", f"ISNK{sink}", f"VCH{sink}", f"NH{sink}", "5u", 1, "5u") for sink in range(2)]
    ports = [(f"NH{sink}", "out") for sink in range(2)] + [("VSS", "inout")]
    bare, _ = draw_core.draw_cell("bare", ports, devices)
    capped, _ = draw_core.draw_cell("capped", ports, devices + [capacitor("C1", "NH0", "VSS", w="10u", l="10u")])
    assert capped.top.bbox() == bare.top.bbox()
    assert not capped.top.bbox_per_layer(capped.layers["metal4"]).empty()
