#!/usr/bin/env python3
# ==============================================================================
# draw_core.py                  Unit-array layout of the drawn core cells
# ==============================================================================
"""Draw a leaf cell from its .cir device list into a GDS file."""

import argparse
import itertools
import math
import os
import pathlib
import re
import sys
from fractions import Fraction

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(KIT), str(KIT / "pycell4klayout-api/source/python")]
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))

import klayout.db as db       # noqa: E402
import sg13g2_pycell_lib      # noqa: E402,F401  registers SG13_dev
from type_schematic import CirError, parse  # noqa: E402

# ------------------------------------------------------------------------------
# Layers and rules (nm)
# ------------------------------------------------------------------------------
LAYERS = {
    "activ":  (1, 0),  "poly":   (5, 0),  "cont":   (6, 0),  "metal1": (8, 0),
    "via1":   (19, 0), "metal2": (10, 0), "via2":   (29, 0), "metal3": (30, 0),
    "pin2":   (10, 2), "text2":  (10, 25), "pin3":  (30, 2), "text3":  (30, 25),
    "nwell":  (31, 0), "psd":    (14, 0),
    "via3":   (49, 0), "metal4": (50, 0), "via4":   (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
}

CONT          = 160
VIA           = 190
VIA_END       = 50
POLY_ENCLOSE  = 70
HEAD_DROP     = 450     # gate contact centre below the active
HEAD_GAP      = 140     # widened poly head to active
PAD           = 300     # Metal1 via landing, 0.09 um2 at least
PAD_LENGTH    = 310
UNIT_GAP      = 600     # active to active inside a row
STRAP_WIDTH   = 500
STRAP_SPACE   = 250
TIE_WIDTH     = 1000    # also the ntap width that NBL.a needs
TIE_GAP       = 500
TIE_OVERHANG  = 500
TIE_M1_INSET  = 160
WELL_MARGIN   = 500
TRACK_WIDTH   = 500
TRACK_PITCH   = 800
CHANNEL_EDGE  = 750
SPINE_WIDTH   = 500
SPINE_PITCH   = 1000
SPINE_TO_ROWS = 2000
ROW_WIDTH_MAX = 400000
FOLD_RATIO    = 2       # widest row against the widest row of the other groups
FINGER_MIN    = 150

TURNED_STRAP  = 290     # Via1 with 50 nm of Metal2 on every side
ACTIVE_SPACE  = 210     # Act.b, units under one gate sheet
SHEET_HEAD    = 460     # gate sheet head left of its first dummy
SHEET_CONTACT = 300     # head contact to the sheet's edge
SWITCH_HEAD   = 360     # head contact to the right of a turned switch
SWITCH_POLY   = 510     # head poly right of the switch active
POLY_SPACE    = 180
LANDING       = 520     # Metal2 and Metal3 under a Metal4 strap, 0.144 um2 at least

MIM_ENCLOSE    = 600     # Metal5 plate around the MIM, as the PCell draws it
MIM_AREA_MAX   = 5625e6  # MIM.g, nm2
MIM_WIDTH_MIN  = 1140    # MIM.a
MIM_LENGTH_MIN = 6000    # room for both plate tabs on the left side
CAP_GAP        = 2000    # MOS block to the first riser
CAP_SPACE      = 2000    # Metal5 plate to plate
RISER_PITCH    = 2000
RISER_WIDTH    = 500
TAB_WIDTH      = 2000
ISLAND         = 1000    # Metal5 under the top plate's TopVia1
TOP_VIA        = 420
VIA_STEP       = 500     # Via4 pair along a riser
RISER_CLEAR    = 250     # Metal3 and Metal4 space around a riser and its track

SKIPPED_KINDS = {"cpara"}   # estimated wire loads, replaced by extraction
CAP_KINDS     = {"cmim"}

# trim cells MT<sink><range><bit>, switches MW and MV, lifts MU, replicas MR<range>
TRIM_NAME     = re.compile(r"M(?P<role>[TWVU])(?P<sink>\d+)(?P<range>[A-Z])(?P<bit>\d+)$")
REPLICA_NAME  = re.compile(r"MR(?P<range>[A-Z])$")
# segment fingers MB<sink><range>, and of a composite partial unit the finger
# MF in series with the units MQ under it
SEGMENT_NAME  = re.compile(r"M(?P<role>[BFQ])(?P<segment>\d+[A-Z])$")


class DrawError(Exception):
    pass


# ------------------------------------------------------------------------------
# Devices and rows
# ------------------------------------------------------------------------------
def nanometres(text):
    scale = {"u": 1e3, "n": 1.0, "p": 1e-3}
    value = text.strip().lower()
    if value[-1] in scale:
        return round(float(value[:-1]) * scale[value[-1]])
    return round(float(value) * 1e9)


def units_of(device):
    params = dict(p.split("=", 1) for p in device["params"])
    width, length = nanometres(params["w"]), nanometres(params["l"])
    fingers = int(params.get("ng", "1"))
    finger = width // fingers
    # The kit's PCells draw no contacts on fingers under 0.3 um off a 10 nm grid.
    if finger * fingers != width or finger % 5 or finger < FINGER_MIN or \
            (finger < 300 and finger % 10):
        raise DrawError(f"{device['name']}: w={params['w']} ng={fingers} gives no legal finger")
    drain, gate, source, bulk = device["nets"]
    return dict(kind=device["kind"], width=finger, length=length, bulk=bulk,
                nets=(source, gate, drain)), fingers


def centroid_order(counts):
    names = list(counts)
    left = {name: counts[name] // 2 for name in names}
    half, forward = [], True
    while any(left.values()):
        for name in names if forward else names[::-1]:
            if left[name]:
                half.append(name)
                left[name] -= 1
        forward = not forward
    middle = [name for name in names if counts[name] % 2]
    return half + middle + half[::-1]


def fold_rows(counts, rows):
    """Share a group's units over rows, each in common-centroid order."""
    total = sum(counts.values())
    if not 1 <= rows <= total or any(count < 1 for count in counts.values()):
        raise DrawError(f"can't fold {total} units into {rows} rows")
    shares = [dict.fromkeys(counts, 0) for _ in range(rows)]
    middle_out = sorted(range(rows), key=lambda r: (abs(2 * r - rows + 1), r))

    def emptiest(n):
        return sorted(range(rows), key=lambda r: (sum(shares[r].values()), middle_out.index(r)))[:n]

    # devices of one count are matched and take the same rows
    matched = {}
    for name, count in counts.items():
        matched.setdefault(count, []).append(name)
    for count in sorted(matched, reverse=True):
        base, extra = divmod(count, rows)
        sets = [matched[count]] if count > 1 else [[name] for name in matched[count]]
        for names in sets:
            chosen = emptiest(extra)
            for name in names:
                for r in range(rows):
                    shares[r][name] += base + (r in chosen)

    # A single unit goes to the middle of its row, between the halves of the
    # matched devices. Every other row runs backwards, so a pair that can't
    # be mirrored inside a row is mirrored by the next one.
    orders = []
    for r, share in enumerate(shares):
        share = {name: n for name, n in share.items() if n}
        paired = [name for name in share if counts[name] > 1]
        single = [name for name in share if counts[name] == 1]
        half = len(paired) // 2
        order = centroid_order({name: share[name] for name in paired[:half] + single + paired[half:]})
        orders.append(order[::-1] if r % 2 else order)
    return orders


def fold_count(counts, pitch, target):
    """Fewest rows whose widest row, with its dummies, fits the target width."""
    total = sum(counts.values())
    for rows in range(1, total + 1):
        widest = max(len(order) for order in fold_rows(counts, rows))
        if (widest + 2) * pitch <= target:
            return rows
    return total


def centroid_grid(counts, rows):
    """Share units over rows of equal length, symmetric about the grid's centre.

    The two units of each pair sit at mirror cells through the centre, so
    gradients along and across the rows cancel. Single units take the cells
    nearest the centre, two by two in list order, so the single units of one
    segment straddle it.
    """
    total = sum(counts.values())
    if rows < 1 or total % rows or any(count < 1 for count in counts.values()):
        raise DrawError(f"can't share {total} units over {rows} equal rows")
    columns = total // rows
    grid = [[None] * columns for _ in range(rows)]

    def image(cell):
        return rows - 1 - cell[0], columns - 1 - cell[1]

    def place(cell, name):
        grid[cell[0]][cell[1]] = name

    half = [(r, c) for r in range(rows) for c in range(columns) if (r, c) <= image((r, c))]
    central = sorted(half, key=lambda cell: (abs(2 * cell[0] - rows + 1), abs(2 * cell[1] - columns + 1), cell))
    singles = [name for name, count in counts.items() if count % 2]
    if total % 2:
        place(central.pop(0), singles.pop(0))
    for first, second in zip(singles[::2], singles[1::2]):
        cell = central.pop(0)
        place(cell, first)
        place(image(cell), second)

    left = {name: count // 2 for name, count in counts.items()}
    sweep, forward = [], True
    while any(left.values()):
        for name in counts if forward else list(counts)[::-1]:
            if left[name]:
                sweep.append(name)
                left[name] -= 1
        forward = not forward
    for cell, name in zip(sorted(central), sweep):
        place(cell, name)
        place(image(cell), name)
    return grid


def plan_composites(devices):
    """Composite partial units, each finger MF in series with the units MQ.

    Both are drawn from the unit of the segment's fingers MB and on their
    gate line, MF from the MB drain to the composite node and MQ from there
    to the MB source. Returns the composite node of every MF and MQ.
    """
    segments = {}
    for device in devices:
        match = SEGMENT_NAME.match(device["name"])
        if match:
            segments.setdefault(match["segment"], {})[match["role"]] = device

    nodes = {}
    for segment, parts in segments.items():
        if set(parts) == {"B"}:
            continue
        if set(parts) != {"B", "F", "Q"}:
            raise DrawError(f"segment {segment}: a composite partial unit needs MB{segment}, "
                            f"MF{segment} and MQ{segment}")
        units = {role: units_of(device) for role, device in parts.items()}
        if units["F"][1] != 1:
            raise DrawError(f"MF{segment}: the finger in series is one unit")
        shapes = {(u["kind"], u["width"], u["length"], u["bulk"], u["nets"][1]) for u, _ in units.values()}
        if len(shapes) > 1:
            raise DrawError(f"segment {segment}: MF{segment} and MQ{segment} differ from the MB{segment} "
                            "fingers in size or gate line")
        (source, gate, drain), finger, under = (units[role][0]["nets"] for role in "BFQ")
        node = finger[0]
        if finger[2] != drain or under != (source, gate, node) or node in (source, drain):
            raise DrawError(f"segment {segment}: MF{segment} and MQ{segment} must run in series "
                            f"from the drain of MB{segment} to its source")
        nodes[parts["F"]["name"]] = nodes[parts["Q"]["name"]] = node
    return nodes


def plan_rows(devices, unit_pitch):
    groups = {}
    for device in devices:
        if device["kind"] in SKIPPED_KINDS | CAP_KINDS:
            continue
        if device["kind"] not in ("nmos", "pmos"):
            raise DrawError(f"{device['name']}: no layout rule for kind {device['kind']}")
        unit, fingers = units_of(device)
        key = (unit["kind"], unit["width"], unit["length"], unit["bulk"])
        group = groups.setdefault(key, dict(key=key, counts={}, nets={}))
        group["counts"][device["name"]] = fingers
        group["nets"][device["name"]] = unit["nets"]

    substrate = {key[3] for key in groups if key[0] == "nmos"}
    if len(substrate) > 1:
        raise DrawError(f"NMOS bulks differ ({', '.join(sorted(substrate))}); the substrate is one net")

    # Groups of segments with composite partial units keep their pairs about
    # one centre. Those of long units on one gate line stand upright on poly
    # sheets, as the trim cells do, and are laid out when drawn.
    nodes = plan_composites(devices)
    ordered = sorted(groups.values(), key=lambda g: g["key"][0] == "pmos")
    for group in ordered:
        _, width, length, _ = group["key"]
        group["nodes"] = {nodes[name] for name in group["counts"] if name in nodes}
        gates = {nets[1] for nets in group["nets"].values()}
        group["upright"] = bool(group["nodes"]) and length > width and len(gates) == 1

    # equal split past the widest row allowed
    flat = [group for group in ordered if not group["upright"]]
    for group in flat:
        kind, width, length, _ = group["key"]
        counts = group["counts"]
        common = math.gcd(*counts.values())
        total = sum(counts.values())
        group["pitch"] = unit_pitch(kind, width, length)
        group["split"] = next((n for n in range(1, common + 1) if common % n == 0
                               and (total // n + 2) * group["pitch"] <= ROW_WIDTH_MAX), common)
        group["share"] = {name: count // group["split"] for name, count in counts.items()}
        group["width"] = (sum(group["share"].values()) + 2) * group["pitch"]

    # fold a row far wider than the rows of every other group
    for group in flat:
        others = [other["width"] for other in flat if other is not group]
        target = FOLD_RATIO * max(others, default=0)
        if others and group["width"] > target:
            group["orders"] = fold_rows(group["share"], fold_count(group["share"], group["pitch"], target))
        elif group["nodes"]:
            group["orders"] = centroid_grid(group["share"], 1)
        else:
            group["orders"] = [centroid_order(group["share"])]

    rows = []
    for group in ordered:
        kind, width, length, bulk = group["key"]
        if group["upright"]:
            rows.append(dict(kind=kind, width=width, length=length, bulk=bulk, upright=True,
                             counts=group["counts"], device_nets=group["nets"], nodes=group["nodes"]))
            continue
        dummy = (bulk, bulk, bulk)
        for _ in range(group["split"]):
            for order in group["orders"]:
                nets = [dummy] + [group["nets"][name] for name in order] + [dummy]
                rows.append(dict(kind=kind, width=width, length=length, bulk=bulk,
                                 names=["dummy"] + order + ["dummy"], nets=nets))
    return rows


# ------------------------------------------------------------------------------
# Trim blocks
# ------------------------------------------------------------------------------
def share_replica(cells, replica, fingers):
    """Orders of a range's sink groups, each with its share of the replica.

    Every sink takes the replica's fingers over the sink count, rounded down,
    and the fingers left over go one to a group. Of these splits, and of the
    two ways round of the middle pair where an odd share meets a single
    cell, the one taken leaves the farthest sink's cells nearest the
    replica's centroid, with ties going to the nearer sum of squares.
    """
    sinks = len(cells)
    if fingers < sinks:
        raise DrawError(f"{replica}: {fingers} units can't give each of {sinks} sinks a share")
    base, extra = divmod(fingers, sinks)

    def grouped(counts, share, turned):
        order = centroid_order({**counts, replica: share})
        middle = sum(count % 2 for count in (*counts.values(), share))
        start = (len(order) - middle) // 2
        if turned:
            order[start:start + middle] = order[start:start + middle][::-1]
        return order

    # distances on the unit grid, each group between its own dummies
    def distances(groups):
        places, x = {}, 0
        for group in groups:
            for k, name in enumerate(group):
                places.setdefault(name, []).append(x + k + 1)
            x += len(group) + 2
        centre = Fraction(sum(places[replica]), len(places[replica]))
        offsets = []
        for counts in cells:
            middle = Fraction(sum(place for name in counts for place in places[name]), sum(counts.values()))
            offsets.append(abs(middle - centre))
        return max(offsets), sum(offset * offset for offset in offsets)

    candidates = []
    for wider in itertools.combinations(range(sinks), extra):
        shares = [base + (k in wider) for k in range(sinks)]
        ways = [(False, True) if share % 2 and any(count % 2 for count in counts.values()) else (False,)
                for counts, share in zip(cells, shares)]
        for turns in itertools.product(*ways):
            candidates.append([grouped(*choice) for choice in zip(cells, shares, turns)])
    return min(candidates, key=distances)


def plan_trim(devices):
    """Group the trim cells, replicas, switches and lifts of each range.

    Each sink's cells share a group with a share of their range's replica,
    in common-centroid order. Returns the ranges in list order and the names
    they take.
    """
    ranges, replicas = {}, []
    for device in devices:
        cell = TRIM_NAME.match(device["name"])
        if REPLICA_NAME.match(device["name"]):
            replicas.append(device)
        if not cell:
            continue
        unit, fingers = units_of(device)
        trim = ranges.setdefault(cell["range"], dict(range=cell["range"], cells={}, replica=None,
                                                     switches={}, lifts={}, nets={}, shapes={}))
        trim["nets"][device["name"]] = unit["nets"]
        trim["shapes"][device["name"]] = (unit["kind"], unit["width"], unit["length"], unit["bulk"])
        if cell["role"] == "T":
            trim["cells"].setdefault(int(cell["sink"]), {})[device["name"]] = fingers
        elif fingers != 1:
            raise DrawError(f"{device['name']}: a trim switch is drawn as one finger")
        else:
            side = trim["lifts"] if cell["role"] == "U" else trim["switches"]
            side.setdefault(int(cell["sink"]), []).append(device["name"])

    # a replica belongs to a range only where that range has trim cells
    for device in replicas:
        trim = ranges.get(REPLICA_NAME.match(device["name"])["range"])
        if trim:
            unit, fingers = units_of(device)
            trim["nets"][device["name"]] = unit["nets"]
            trim["shapes"][device["name"]] = (unit["kind"], unit["width"], unit["length"], unit["bulk"])
            trim["replica"] = (device["name"], fingers)

    def falling(name):
        match = TRIM_NAME.match(name)
        return match["role"] != "W", -int(match["bit"])

    planned, taken = [], set()
    for letter, trim in ranges.items():
        sinks = sorted(trim["cells"])
        if not sinks or trim["replica"] is None:
            raise DrawError(f"range {letter}: trim cells need a replica MR{letter} and cells of their own")
        name, fingers = trim["replica"]
        cells = [name] + [cell for sink in sinks for cell in trim["cells"][sink]]
        if len({trim["shapes"][cell] for cell in cells}) > 1 or len({trim["nets"][cell][1] for cell in cells}) > 1:
            raise DrawError(f"range {letter}: trim cells and replica differ in size or gate line")
        if set(trim["switches"]) - set(sinks) or set(trim["lifts"]) - set(trim["switches"]):
            raise DrawError(f"range {letter}: a switch has no trim cells of its sink")
        groups = share_replica([trim["cells"][sink] for sink in sinks], name, fingers)
        switches = [sorted(trim["switches"].get(sink, []), key=falling) for sink in sinks]
        lifts = [sorted(trim["lifts"].get(sink, []), key=falling) for sink in sinks]
        drains = {trim["nets"][cell][2] for cell in cells[1:]}
        planned.append(dict(trim, groups=groups, switches=switches, lifts=lifts, drains=drains,
                            unit=trim["shapes"][name], gate=trim["nets"][name][1]))
        taken |= set(trim["nets"])
    return planned, taken


def pack_tracks(spans, gap):
    """Share tracks between nets whose spans lie at least gap apart."""
    ends, assigned = [], {}
    for net, (x0, x1) in sorted(spans.items(), key=lambda item: (item[1][0], item[1][1])):
        if x1 < x0:
            raise DrawError(f"net {net}: span ends before it starts")
        track = next((t for t, end in enumerate(ends) if end + gap <= x0), len(ends))
        if track == len(ends):
            ends.append(x1)
        ends[track] = x1
        assigned[net] = track
    return assigned


def plan_capacitors(devices):
    """MIM capacitors as PCell sizes and plate nets, top plate first."""
    capacitors = []
    for device in devices:
        if device["kind"] not in CAP_KINDS:
            continue
        params = dict(p.split("=", 1) for p in device["params"])
        try:
            width, length = nanometres(params["w"]), nanometres(params["l"])
        except (KeyError, ValueError, IndexError):
            raise DrawError(f"{device['name']}: a cmim needs w= and l=") from None
        if width % 10 or length % 10:
            raise DrawError(f"{device['name']}: w and l must be on a 10 nm grid")
        if width < MIM_WIDTH_MIN or length < MIM_LENGTH_MIN:
            raise DrawError(f"{device['name']}: drawn from w={MIM_WIDTH_MIN / 1000:g}u "
                            f"and l={MIM_LENGTH_MIN / 1000:g}u up")
        if width * length > MIM_AREA_MAX:
            raise DrawError(f"{device['name']}: over {MIM_AREA_MAX / 1e6:g} um2 (MIM.g), split it "
                            "into parallel devices")
        plus, minus = device["nets"]
        capacitors.append(dict(name=device["name"], width=width, length=length, plus=plus, minus=minus))
    return capacitors


def place_capacitors(capacitors, right, bottom=0):
    """Stack the capacitors in a column from x = right and y = bottom up.

    Risers are Metal4 columns between the block and the plates, top plates
    outermost, one per net and plate.
    """
    plus_nets = list(dict.fromkeys(c["plus"] for c in capacitors))
    minus_nets = list(dict.fromkeys(c["minus"] for c in capacitors))
    risers = {("plus", net): right + CAP_GAP + i * RISER_PITCH for i, net in enumerate(plus_nets)}
    inner = right + CAP_GAP + len(plus_nets) * RISER_PITCH
    risers.update({("minus", net): inner + i * RISER_PITCH for i, net in enumerate(minus_nets)})
    x_mim = inner + (len(minus_nets) - 1) * RISER_PITCH + RISER_PITCH // 2 + ISLAND + MIM_ENCLOSE

    placed, y = [], bottom + CAP_SPACE // 2 + MIM_ENCLOSE
    for capacitor in capacitors:
        drops = [("minus", capacitor["minus"], y + capacitor["length"] // 4 // 10 * 10),
                 ("plus", capacitor["plus"], y + 3 * capacitor["length"] // 4 // 10 * 10)]
        placed.append(dict(capacitor, x=x_mim, y=y,
                           drops=[dict(plate=plate, net=net, x=risers[plate, net], y=drop_y)
                                  for plate, net, drop_y in drops]))
        y += capacitor["length"] + 2 * MIM_ENCLOSE + CAP_SPACE
    return placed


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*spec) for key, spec in LAYERS.items()}
        self.pcells = {}

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layers[layer]).insert(db.Box(x0, y0, x1, y1))

    def square(self, layer, x, y, size):
        self.box(layer, x - size // 2, y - size // 2, x + size // 2 + size % 2, y + size // 2 + size % 2)

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            proxy = self.layout.create_cell(name, "SG13_dev", params)
            if proxy is None:
                raise DrawError(f"the kit has no PCell {name}")
            static = self.layout.cell(self.layout.convert_cell_to_static(proxy.cell_index()))
            static.name = f"{self.top.name}_{name}_{len(self.pcells)}"
            self.layout.delete_cell(proxy.cell_index())
            self.pcells[key] = static
        return self.pcells[key]

    def place(self, cell, x, y):
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y)))

    def extent(self, cell, layer):
        return cell.bbox_per_layer(self.layers[layer])


def mos_params(kind, width, length):
    return {"model": f"sg13_lv_{kind}", "w": f"{width / 1000:g}u", "l": f"{length / 1000:g}u", "ng": 1}


def unit_shape(canvas, kind, width, length):
    cell = canvas.pcell(kind, mos_params(kind, width, length))
    metal = sorted({(s.bbox().left, s.bbox().right, s.bbox().top)
                    for s in cell.shapes(canvas.layers["metal1"]).each()})
    if len(metal) != 2:
        raise DrawError(f"{kind} {width}/{length}: expected two source/drain columns")
    active, poly = canvas.extent(cell, "activ"), canvas.extent(cell, "poly")
    columns = [(left + right) // 2 for left, right, _ in metal]
    strap = min(STRAP_WIDTH, (columns[1] - columns[0] - STRAP_SPACE) // 10 * 10)
    pitch = max(active.width() + UNIT_GAP, columns[1] - columns[0] + strap + STRAP_SPACE)
    return dict(cell=cell, active=active, poly=poly, columns=columns, pad_top=max(t for *_, t in metal),
                gate=(poly.left + poly.right) // 2, strap=strap, pitch=-(-pitch // 10) * 10)


def draw_gate_head(canvas, shape, x, y):
    gate, poly, bottom = x + shape["gate"], shape["poly"], y + shape["active"].bottom
    centre = bottom - HEAD_DROP
    half = max(poly.width() // 2, CONT // 2 + POLY_ENCLOSE)
    low = centre - CONT // 2 - POLY_ENCLOSE
    canvas.box("poly", gate - half, low, gate + half, bottom - HEAD_GAP)
    canvas.box("poly", x + poly.left, low, x + poly.right, y + poly.bottom + 10)
    canvas.square("cont", gate, centre, CONT)
    canvas.box("metal1", gate - PAD // 2, centre - 200, gate + PAD // 2, centre + 115)
    canvas.square("via1", gate, centre, VIA)
    return gate, centre


def draw_row(canvas, row, shape, x0, y0, terminals):
    """Place a row of units at x0, active bottom at y0; collect strap starts."""
    x = x0
    for nets in row["nets"]:
        canvas.place(shape["cell"], x, y0)
        source, gate, drain = nets
        for column, net in zip(shape["columns"], (source, drain)):
            cx, top = x + column, y0 + shape["pad_top"]
            canvas.box("metal1", cx - PAD // 2, top - PAD_LENGTH, cx + PAD // 2, top)
            canvas.square("via1", cx, top - PAD_LENGTH // 2, VIA)
            terminals.append(dict(net=net, x=cx, y=top - PAD_LENGTH // 2, up=True, width=shape["strap"]))
        gx, gy = draw_gate_head(canvas, shape, x, y0)
        terminals.append(dict(net=gate, x=gx, y=gy, up=False, width=STRAP_WIDTH))
        x += shape["pitch"]
    return x - shape["pitch"] + shape["active"].right


def draw_tie(canvas, kind, x0, x1, y0):
    tap = canvas.pcell("ntap1" if kind == "pmos" else "ptap1",
                       {"w": f"{(x1 - x0) / 1000:g}u", "l": f"{TIE_WIDTH / 1000:g}u"})
    canvas.place(tap, x0, y0)
    return y0 + TIE_WIDTH // 2


def draw_capacitor(canvas, capacitor):
    """Place a cmim and bring both plates out to their risers on Metal4."""
    cell = canvas.pcell("cmim", {"w": f"{capacitor['width'] / 1000:g}u", "l": f"{capacitor['length'] / 1000:g}u"})
    canvas.place(cell, capacitor["x"], capacitor["y"])
    top = canvas.extent(cell, "topmetal1").moved(capacitor["x"], capacitor["y"])
    half, island = TAB_WIDTH // 2, ISLAND // 2

    for drop in capacitor["drops"]:
        x, y = drop["x"], drop["y"]
        if drop["plate"] == "minus":
            canvas.box("metal5", x - island, y - half, capacitor["x"], y + half)
        else:
            canvas.box("topmetal1", x - half, y - half, top.left + half, y + half)
            canvas.square("topvia1", x, y, TOP_VIA)
            canvas.square("metal5", x, y, ISLAND)
        for step in (-VIA_STEP // 2, VIA_STEP // 2):
            canvas.square("via4", x, y + step, VIA)


def draw_riser(canvas, x, drop_y, track_y):
    low = min(track_y, drop_y - VIA_STEP // 2) - RISER_WIDTH // 2
    high = max(track_y, drop_y + VIA_STEP // 2) + RISER_WIDTH // 2
    canvas.box("metal4", x - RISER_WIDTH // 2, low, x + RISER_WIDTH // 2, high)
    canvas.square("via3", x, track_y, VIA)


def draw_strap(canvas, terminal, track_y):
    half, reach = terminal["width"] // 2, VIA // 2 + VIA_END
    low, high = sorted((terminal["y"], track_y))
    metal, via = ("metal4", "via3") if terminal.get("high") else ("metal2", "via2")
    canvas.box(metal, terminal["x"] - half, low - reach, terminal["x"] + half, high + reach)
    canvas.square(via, terminal["x"], track_y, VIA)


# ------------------------------------------------------------------------------
# Turned units of the trim blocks
# ------------------------------------------------------------------------------
# A trim block stands its units upright: source pad at the bottom, drain pad
# at the top, so the straps of a cell row and of its switch row meet in the
# channel between them. Every cell of a range shares one gate line, so the
# cells of a group share one poly sheet with its head at the left.
def turned_shape(canvas, kind, width, length):
    cell = canvas.pcell(kind, mos_params(kind, width, length))
    turn = db.Trans(db.Trans.R90)
    active = canvas.extent(cell, "activ").transformed(turn)
    trans = db.Trans(db.Vector(-active.left, -active.bottom)) * turn
    active, poly = (canvas.extent(cell, layer).transformed(trans) for layer in ("activ", "poly"))
    pads = sorted({s.bbox().transformed(trans).center().y for s in cell.shapes(canvas.layers["metal1"]).each()})
    if len(pads) != 2:
        raise DrawError(f"{kind} {width}/{length}: expected two source/drain columns")
    outline = cell.bbox().transformed(trans)
    return dict(cell=cell, trans=trans, active=active, poly=poly, pads=pads, x=active.center().x,
                psd=canvas.extent(cell, "psd").transformed(trans),
                low=min(outline.bottom, pads[0] - PAD_LENGTH // 2),
                high=max(outline.top, pads[1] + PAD_LENGTH // 2),
                overhang=active.left - poly.left, gate=poly.center().y,
                sheet_pitch=-(-max(active.width() + ACTIVE_SPACE, TURNED_STRAP + ACTIVE_SPACE) // 10) * 10,
                head_pitch=-(-(active.width() + SWITCH_POLY + 2 * POLY_SPACE) // 10) * 10)


def trim_stack(trim, turned):
    """Rows of one range's trim block, bottom up, with x from the block's left."""
    kind, width, length, bulk = trim["unit"]
    shape = turned(kind, width, length)
    dummy = (trim["gate"],) * 3     # on the sheet, so tied to the gate line
    units, sheets, ties, starts, x = [], [], [], [], 0
    for order in trim["groups"]:
        ties.append(x)
        x += TIE_WIDTH + TIE_GAP
        left = x + SHEET_HEAD
        first = left + shape["overhang"]
        names = ["dummy"] + order + ["dummy"]
        for k, name in enumerate(names):
            source, _, drain = trim["nets"].get(name, dummy)
            units.append(dict(name=name, shape=shape, x=first + k * shape["sheet_pitch"], bottom=source, top=drain))
        right = units[-1]["x"] + shape["active"].width() + shape["overhang"]
        sheets.append(dict(x0=left, x1=right, net=trim["gate"]))
        starts.append(left)
        x = right + TIE_GAP
    ties.append(x)
    cells = dict(kind=kind, bulk=bulk, units=units, sheets=sheets, ties=ties, end=x + TIE_WIDTH)

    def switch_row(groups, head):
        units, kinds = [], set()
        for start, names in zip(starts, groups):
            x = start
            for name in names:
                kind, width, length, bulk = trim["shapes"][name]
                shape = turned(kind, width, length)
                source, gate, drain = trim["nets"][name]
                # the lower switch turns over, so its drain meets the lift below
                bottom, top = (drain, source) if TRIM_NAME.match(name)["role"] == "V" else (source, drain)
                units.append(dict(name=name, shape=shape, x=x, bottom=bottom, top=top, gate=gate, head=head))
                kinds.add((kind, bulk))
                x += shape["head_pitch"]
        if len(kinds) != 1:
            raise DrawError(f"range {trim['range']}: a switch row needs one kind and bulk")
        (kind, bulk), = kinds
        end = max(u["x"] + u["shape"]["head_pitch"] for u in units)
        return dict(kind=kind, bulk=bulk, units=units, sheets=[], ties=[], end=end)

    rows = [switch_row(trim["switches"], "down"), cells]
    if any(trim["lifts"]):
        rows.insert(0, switch_row(trim["lifts"], "up"))
    for k, row in enumerate(rows):
        row.update(stack=True, shared=k > 0, covered=k + 1 < len(rows), names=[u["name"] for u in row["units"]])
    return rows


def upright_stack(group, turned, target):
    """Rows of an upright group, bottom up, with x from the block's left.

    The group takes the row count that brings its rows nearest the target
    width. Each composite node faces the channel that a pair of rows shares,
    or the channel above a single row, and every other unit turns its drain
    away from that channel.
    """
    shape = turned(group["kind"], group["width"], group["length"])
    pitch, overhang = shape["sheet_pitch"], shape["overhang"]
    total = sum(group["counts"].values())
    (gate,) = {nets[1] for nets in group["device_nets"].values()}
    left = SHEET_HEAD
    first = left + overhang

    def right(rows):
        return first + (total // rows + 1) * pitch + shape["active"].width() + overhang

    choices = [rows for rows in range(1, total + 1) if total % rows == 0]
    count = min(choices, key=lambda rows: (abs(right(rows) - target), rows))

    stack = []
    for k, order in enumerate(centroid_grid(group["counts"], count)):
        facing_up = k % 2 == 0
        units, drains = [], set()
        for j, name in enumerate(["dummy"] + order + ["dummy"]):
            source, _, drain = group["device_nets"].get(name, (gate,) * 3)
            toward, away = (drain, source) if drain in group["nodes"] else (source, drain)
            bottom, top = (away, toward) if facing_up else (toward, away)
            units.append(dict(name=name, shape=shape, x=first + j * pitch, bottom=bottom, top=top))
            if name != "dummy":
                drains.add(drain)
        stack.append(dict(kind=group["kind"], bulk=group["bulk"], units=units, ties=[], drains=drains,
                          sheets=[dict(x0=left, x1=right(count), net=gate)], end=right(count)))
    for k, row in enumerate(stack):
        row.update(stack=True, shared=k > 0, covered=k + 1 < len(stack), names=[u["name"] for u in row["units"]])
    return stack


def stack_terminals(row, x0):
    """Pads, heads and sheet heads of a turned row, y from its active bottom.

    Straps rising into a channel that the next row's straps come down into
    run on Metal4, so the two sides never meet.
    """
    terminals, high = [], row.get("covered", False)
    for unit in row["units"]:
        shape, x = unit["shape"], x0 + unit["x"]
        for dy, net, up in ((shape["pads"][0], unit["bottom"], False), (shape["pads"][1], unit["top"], True)):
            terminals.append(dict(net=net, x=x + shape["x"], dy=dy, up=up, width=TURNED_STRAP, high=up and high))
        if "head" in unit:
            up = unit["head"] == "up"
            terminals.append(dict(net=unit["gate"], x=x + shape["active"].right + SWITCH_HEAD, dy=shape["gate"],
                                  up=up, width=TURNED_STRAP, high=up and high))
    for sheet in row["sheets"]:
        shape = row["units"][0]["shape"]
        terminals.append(dict(net=sheet["net"], x=x0 + sheet["x0"] - SHEET_CONTACT,
                              dy=shape["poly"].bottom + PAD // 2, up=False, width=TURNED_STRAP, high=False))
    return terminals


def draw_stack_row(canvas, row, x0, y0, terminals):
    """Place a turned row at x0, active bottom at y0; return its right end."""
    for unit in row["units"]:
        shape, x = unit["shape"], x0 + unit["x"]
        canvas.top.insert(db.CellInstArray(shape["cell"].cell_index(), db.Trans(db.Vector(x, y0)) * shape["trans"]))
        if "head" in unit:
            right, gate = x + shape["active"].right, y0 + shape["gate"]
            canvas.box("poly", right + HEAD_GAP, gate - PAD // 2, right + SWITCH_POLY, gate + PAD // 2)
            canvas.square("cont", right + SWITCH_HEAD, gate, CONT)
    for sheet in row["sheets"]:
        poly = row["units"][0]["shape"]["poly"]
        left, bottom = x0 + sheet["x0"], y0 + poly.bottom
        canvas.box("poly", left, bottom, x0 + sheet["x1"], y0 + poly.top)
        canvas.box("poly", left - SHEET_HEAD, bottom, left, bottom + PAD)
        canvas.square("cont", left - SHEET_CONTACT, bottom + PAD // 2, CONT)
    for terminal in stack_terminals(row, x0):
        y = y0 + terminal["dy"]
        canvas.box("metal1", terminal["x"] - PAD // 2, y - PAD_LENGTH // 2, terminal["x"] + PAD // 2, y + PAD_LENGTH // 2)
        canvas.square("via1", terminal["x"], y, VIA)
        # The landings reach upwards only, clear of the strap below the unit.
        if terminal["high"]:
            low = y - VIA // 2 - VIA_END
            for metal in ("metal2", "metal3"):
                canvas.box(metal, terminal["x"] - TURNED_STRAP // 2, low, terminal["x"] + TURNED_STRAP // 2, low + LANDING)
            canvas.square("via2", terminal["x"], y, VIA)
            canvas.square("via3", terminal["x"], y, VIA)
        terminals.append(dict(terminal, y=y))
    return x0 + row["end"]


# ------------------------------------------------------------------------------
# Capacitor column
# ------------------------------------------------------------------------------
def column_size(capacitors):
    """Width and height of a capacitor column with its risers."""
    placed = place_capacitors(capacitors, 0)
    width = max(c["x"] + c["width"] for c in placed) + MIM_ENCLOSE
    return width, sum(c["length"] + 2 * MIM_ENCLOSE + CAP_SPACE for c in capacitors)


def free_spots(bands, size, top, right):
    """Lower left corners where a column fits beside the rows, most room first.

    Each band is the bottom, top and right end of a row with its channels.
    The column stays inside the block, between y = 0 and top and left of right.
    """
    width, height = size
    spots = set()
    for bottom in {0} | {low for low, _, _ in bands} | {high - height for _, high, _ in bands}:
        bottom = -(-bottom // 10) * 10
        if bottom < 0 or bottom + height > top:
            continue
        x = max((end for low, high, end in bands if low < bottom + height and high > bottom), default=0)
        x = -(-x // 10) * 10
        if x + width <= right:
            spots.add((x, bottom))
    return sorted(spots)


def route_capacitors(canvas, capacitors, plan, tracks):
    """Place the capacitors and pick the Metal3 track for each plate.

    The column goes beside rows narrower than the block where it fits, else
    right of the block. Beside the rows, a plate comes down only to a track
    that its riser reaches clear of Metal4 and Via3, and that runs on to the
    riser clear of other Metal3.
    """
    if not capacitors:
        return []

    def nearest(drop):
        return sorted((abs(y - drop["y"]), y) for net, y in tracks if net == drop["net"])

    def drawn(*layers):
        region = db.Region()
        for layer in layers:
            region += db.Region(canvas.top.begin_shapes_rec(canvas.layers[layer]))
        return region

    # tracks are drawn last, so the other nets' tracks come from their spans
    upper, metal3, others = drawn("metal4", "via3"), drawn("metal3"), {}
    half = TRACK_WIDTH // 2
    for net in {capacitor[plate] for capacitor in capacitors for plate in ("plus", "minus")}:
        others[net] = metal3 + db.Region([db.Box(x0 - half, y - half, x1 + half, y + half)
                                          for (other, y), (x0, x1) in tracks.items() if other != net])

    def clear(region, box):
        return region.interacting(db.Region(box.enlarged(RISER_CLEAR, RISER_CLEAR))).is_empty()

    def reaches(drop, track_y):
        riser = RISER_WIDTH // 2
        low = min(track_y, drop["y"] - VIA_STEP // 2) - riser
        high = max(track_y, drop["y"] + VIA_STEP // 2) + riser
        end = tracks[drop["net"], track_y][1]
        return clear(upper, db.Box(drop["x"] - riser, low, drop["x"] + riser, high)) and \
            clear(others[drop["net"]], db.Box(end, track_y - half, drop["x"] + riser, track_y + half))

    bands = [(item["floor"], item["ceiling"], item["right"]) for item in plan]
    right = canvas.top.bbox().right
    for x, bottom in free_spots(bands, column_size(capacitors), plan[-1]["ceiling"], right):
        placed = place_capacitors(capacitors, x, bottom)
        routes = [[next((y for _, y in nearest(drop) if reaches(drop, y)), None) for drop in capacitor["drops"]]
                  for capacitor in placed]
        if all(y is not None for ys in routes for y in ys):
            return list(zip(placed, routes))
    placed = place_capacitors(capacitors, right)
    return [(capacitor, [next((y for _, y in nearest(drop)), None) for drop in capacitor["drops"]])
            for capacitor in placed]


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------
# Each terminal rises on a Metal2 strap at its own x to its net's Metal3 track,
# gates below the row and sources and drains above. Straps never meet other
# straps and tracks never meet other tracks, so a via at the crossing is the
# only join. A Metal2 spine at the left joins the tracks and ties of one net.
# The rows of a trim block share the channel between them, and there nets
# that never reach a spine share tracks.
def draw_cell(name, ports, devices):
    canvas = Canvas(name)
    shapes, turned = {}, {}

    def shape_of(kind, width, length):
        if (kind, width, length) not in shapes:
            shapes[kind, width, length] = unit_shape(canvas, kind, width, length)
        return shapes[kind, width, length]

    def turned_of(kind, width, length):
        if (kind, width, length) not in turned:
            turned[kind, width, length] = turned_shape(canvas, kind, width, length)
        return turned[kind, width, length]

    trims, taken = plan_trim(devices)
    rows = plan_rows([d for d in devices if d["name"] not in taken], lambda k, w, l: shape_of(k, w, l)["pitch"])
    capacitors = plan_capacitors(devices)
    if not rows:
        raise DrawError(f"{name}: no MOS devices")
    blocks = [trim_stack(trim, turned_of) for trim in trims]

    # upright groups as wide as the widest other row allows
    widths = [row["end"] for block in blocks for row in block]
    for row in rows:
        if not row.get("upright"):
            shape = shape_of(row["kind"], row["width"], row["length"])
            widths.append((len(row["names"]) - 1) * shape["pitch"] + shape["active"].right)
    rows = [part for row in rows
            for part in (upright_stack(row, turned_of, max(widths, default=0)) if row.get("upright") else [row])]

    def drains_of(row):
        if row.get("stack"):
            return row.get("drains", set())
        return {nets[2] for nets in row["nets"]}

    # each trim block goes below the first row that its cells feed
    for trim, block in zip(trims, blocks):
        at = next((k for k, row in enumerate(rows) if trim["drains"] & drains_of(row)), len(rows))
        rows[at:at] = block

    # channels
    plan, channels = [], []
    for row in rows:
        if row.get("stack"):
            ends = stack_terminals(row, 0)
            below = [t["net"] for t in ends if not t["up"]]
            above = [t["net"] for t in ends if t["up"]]
            shape = None
        else:
            shape = shape_of(row["kind"], row["width"], row["length"])
            below = [n[1] for n in row["nets"]]
            above = [n for nets in row["nets"] for n in (nets[0], nets[2])]
        if row.get("shared"):
            lower = plan[-1]["upper"]
            channels[lower] += [net for net in dict.fromkeys(below) if net not in channels[lower]]
        else:
            lower = len(channels)
            channels.append(list(dict.fromkeys(below)))
        channels.append(list(dict.fromkeys(above)))
        plan.append(dict(row=row, shape=shape, lower=lower, upper=len(channels) - 1))

    # spines for nets met in more than one channel or tie
    met = {}
    for item in plan:
        for channel in ([] if item["row"].get("shared") else [item["lower"]]) + [item["upper"]]:
            for net in channels[channel]:
                met[net] = met.get(net, 0) + 1
        met[item["row"]["bulk"]] = met.get(item["row"]["bulk"], 0) + 2
    spine_nets = [net for net, count in met.items() if count > 1]
    spines = {net: SPINE_PITCH * (i + 1) for i, net in enumerate(spine_nets)}
    x_rows = SPINE_PITCH * len(spines) + SPINE_TO_ROWS + TIE_OVERHANG

    # tracks of a trim block's channels, shared where spans allow
    packed = {}
    for item in plan:
        if item["row"].get("stack"):
            item["ends"] = stack_terminals(item["row"], x_rows)
            for channel, up in ((item["lower"], False), (item["upper"], True)):
                spans = packed.setdefault(channel, {})
                for end in item["ends"]:
                    if end["up"] == up:
                        x0, x1 = spans.get(end["net"], (spines.get(end["net"], end["x"]), end["x"]))
                        spans[end["net"]] = (min(x0, end["x"]), max(x1, end["x"]))
    packed = {channel: pack_tracks(spans, TRACK_PITCH) for channel, spans in packed.items()}

    def track_of(channel, net):
        return packed[channel][net] if channel in packed else channels[channel].index(net)

    def track_count(channel):
        return max(packed[channel].values()) + 1 if channel in packed else len(channels[channel])

    # vertical plan
    cursor, tracks_at, floors = 0, {}, {}
    for item in plan:
        row, shape = item["row"], item["shape"]
        if row.get("shared"):
            tie_low = cursor
        else:
            below = [cursor + CHANNEL_EDGE + TRACK_WIDTH // 2 + i * TRACK_PITCH for i in range(track_count(item["lower"]))]
            tracks_at[item["lower"]] = below
            floors[item["lower"]] = cursor
            tie_low = below[-1] + TRACK_WIDTH // 2 + CHANNEL_EDGE
        if shape:
            low = -(HEAD_DROP + 200) + shape["active"].bottom
            high = max(shape["active"].top, shape["poly"].top, shape["pad_top"])
        else:
            low = min(u["shape"]["low"] for u in row["units"])
            high = max(u["shape"]["high"] for u in row["units"])
        origin = tie_low + TIE_WIDTH + TIE_GAP - low
        row_top = origin + high
        tie_high = row_top + TIE_GAP
        above = [tie_high + TIE_WIDTH + CHANNEL_EDGE + TRACK_WIDTH // 2 + i * TRACK_PITCH
                 for i in range(track_count(item["upper"]))]
        tracks_at[item["upper"]] = above
        floors[item["upper"]] = tie_high + TIE_WIDTH
        cursor = above[-1] + TRACK_WIDTH // 2 + CHANNEL_EDGE
        item.update(origin=origin, tie_low=tie_low, tie_high=tie_high, floor=floors[item["lower"]], ceiling=cursor)
    for item in plan:
        for side, channel in (("tracks_below", item["lower"]), ("tracks_above", item["upper"])):
            item[side] = {net: tracks_at[channel][track_of(channel, net)] for net in channels[channel]}

    places = {}
    for item in plan:
        for net, y in list(item["tracks_below"].items()) + list(item["tracks_above"].items()):
            places.setdefault(net, []).append(y)
        for tie in (item["tie_low"], item["tie_high"]):
            places.setdefault(item["row"]["bulk"], []).append(tie + TIE_WIDTH // 2)

    # rows, ties, straps and tracks
    tracks = {}
    for item in plan:
        row, shape, terminals = item["row"], item["shape"], []
        if shape:
            x_first = x_rows - shape["active"].left
            x_end = draw_row(canvas, row, shape, x_first, item["origin"], terminals)
        else:
            x_end = draw_stack_row(canvas, row, x_rows, item["origin"], terminals)
        tie_x0, tie_x1 = x_rows - TIE_OVERHANG, x_end + TIE_OVERHANG
        item["right"] = tie_x1 + (WELL_MARGIN if row["kind"] == "pmos" else 0)
        for tie in (item["tie_low"], item["tie_high"]):
            middle = draw_tie(canvas, row["kind"], tie_x0, tie_x1, tie)
            spine = spines[row["bulk"]]
            canvas.box("metal1", spine - SPINE_WIDTH // 2, tie + TIE_M1_INSET,
                       tie_x0 + TIE_OVERHANG, tie + TIE_WIDTH - TIE_M1_INSET)
            canvas.square("via1", spine, middle, VIA)

        # Ties across a tall row keep every cell within reach of LU.b. Their
        # Metal1 runs on into the ties above and below.
        for x in row.get("ties", []):
            top = item["tie_high"] - TIE_GAP
            bottom = item["tie_low"] + TIE_WIDTH + TIE_GAP
            tap = canvas.pcell("ptap1", {"w": f"{TIE_WIDTH / 1000:g}u", "l": f"{(top - bottom) / 1000:g}u"})
            canvas.place(tap, x_rows + x, bottom)
            canvas.box("metal1", x_rows + x + TIE_M1_INSET, item["tie_low"] + TIE_M1_INSET,
                       x_rows + x + TIE_WIDTH - TIE_M1_INSET, item["tie_high"] + TIE_WIDTH - TIE_M1_INSET)

        if row["kind"] == "pmos":
            canvas.box("nwell", tie_x0 - WELL_MARGIN, item["tie_low"] - WELL_MARGIN,
                       tie_x1 + WELL_MARGIN, item["tie_high"] + TIE_WIDTH + WELL_MARGIN)
            # one implant over the row, because the gaps between units break pSD.b
            if shape:
                implant, last = canvas.extent(shape["cell"], "psd"), x_end - shape["active"].right
                canvas.box("psd", x_first + implant.left, item["origin"] + implant.bottom,
                           last + implant.right, item["origin"] + implant.top)
            else:
                first, last = row["units"][0], row["units"][-1]
                low, high = first["shape"]["psd"], last["shape"]["psd"]
                canvas.box("psd", x_rows + first["x"] + low.left, item["origin"] + low.bottom,
                           x_rows + last["x"] + high.right, item["origin"] + high.top)
        for terminal in terminals:
            side = "tracks_above" if terminal["up"] else "tracks_below"
            track_y = item[side][terminal["net"]]
            draw_strap(canvas, terminal, track_y)
            span = tracks.setdefault((terminal["net"], track_y), [terminal["x"], terminal["x"]])
            span[0], span[1] = min(span[0], terminal["x"]), max(span[1], terminal["x"])

    # capacitors and the track that each plate comes down to
    for capacitor, landings in route_capacitors(canvas, capacitors, plan, tracks):
        draw_capacitor(canvas, capacitor)
        for drop, track_y in zip(capacitor["drops"], landings):
            if track_y is None:
                raise DrawError(f"{name}: {capacitor['name']} net {drop['net']} has no Metal3 track")
            x0, x1 = tracks[drop["net"], track_y]
            tracks[drop["net"], track_y] = [x0, max(x1, drop["x"])]
            draw_riser(canvas, drop["x"], drop["y"], track_y)

    for (net, y), (x0, x1) in tracks.items():
        if net in spines:
            x0 = min(x0, spines[net])
            canvas.square("via2", spines[net], y, VIA)
        tracks[net, y] = (x0, x1)
        canvas.box("metal3", x0 - TRACK_WIDTH // 2, y - TRACK_WIDTH // 2, x1 + TRACK_WIDTH // 2, y + TRACK_WIDTH // 2)

    for net, x in spines.items():
        low, high = min(places[net]), max(places[net])
        canvas.box("metal2", x - SPINE_WIDTH // 2, low - SPINE_WIDTH // 2, x + SPINE_WIDTH // 2, high + SPINE_WIDTH // 2)

    # pins
    for net, _ in ports:
        spans = sorted((y, x0, x1) for (track_net, y), (x0, x1) in tracks.items() if track_net == net)
        if spans:
            y, x0, x1 = spans[0]
            canvas.box("pin3", x0 - TRACK_WIDTH // 2, y - TRACK_WIDTH // 2, x1 + TRACK_WIDTH // 2, y + TRACK_WIDTH // 2)
            canvas.top.shapes(canvas.layers["text3"]).insert(db.Text(net, db.Trans(x0, y)))
        elif net in spines:
            x, y = spines[net], min(places[net])
            canvas.box("pin2", x - SPINE_WIDTH // 2, y - SPINE_WIDTH // 2, x + SPINE_WIDTH // 2, max(places[net]) + SPINE_WIDTH // 2)
            canvas.top.shapes(canvas.layers["text2"]).insert(db.Text(net, db.Trans(x, y)))
        else:
            raise DrawError(f"{name}: port {net} meets no device")
    return canvas, rows


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cir", type=pathlib.Path)
    parser.add_argument("-o", "--output", type=pathlib.Path, required=True)
    args = parser.parse_args(argv)
    name = args.cir.stem
    try:
        ports, devices = parse(args.cir.read_text(), str(args.cir))
        canvas, rows = draw_cell(name, ports, devices)
    except (CirError, DrawError, OSError) as error:
        print(f"draw_core: {error}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    canvas.layout.write(str(args.output))
    box = canvas.top.dbbox()
    units = sum(len(row["names"]) for row in rows)
    print(f"{name}: {len(rows)} rows, {units} units, {box.width():.2f} x {box.height():.2f} um, "
          f"{box.width() * box.height():.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
