# ============================================================================
# ptat_core.py   gdstk layout of the PTAT core
# ============================================================================
"""Usage: python3 layout/ptat_core.py [OUT], OUT defaulting to build/gds/ptat_core.gds."""

import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

# ----------------------------------------------------------------------------
# Sizes, as in the core's schematic
# ----------------------------------------------------------------------------
# One row a device: w and l of one instance (one segment of a stack) in um,
# its fingers, the segments of a stack and the parallel units. Rows, rings,
# ties and wells follow these values.
@dataclass(frozen=True)
class Size:
    w: float
    l: float
    ng: int = 1
    segments: int = 1
    units: int = 1


SIZES = {
    #            w      l     ng  segments  units
    "N1": Size(720.0,  2.0,   72,  1,        1),
    "N2": Size(720.0,  2.0,   72,  1,        8),    # ring of the 3x3 centroid
    "N5": Size(  4.0,  4.0,    1,  1,        1),
    "N3": Size(  7.5,  7.8,   15,  4,        1),
    "N4": Size(  0.5,  9.72,   1,  6,        6),
    "M1": Size(  6.0,  4.5,    6,  1,        8),
    "SN": Size(  0.5,  0.5,    1,  1,        1),
    "SD": Size(  0.5,  0.5,    1,  1,        1),
    "SP": Size(  1.0,  0.5,    1,  1,        1),
    "TN": Size(  0.5,  0.5,    1,  1,        1),
    "TD": Size(  0.5,  0.5,    1,  1,        1),
    "TP": Size(  1.0,  0.5,    1,  1,        1),
}

N4_ON           = 3        # N4 units always on, the rest switched
M1_ON           = 3        # M1 units on VTD, the rest on G1H
PAIR_DUMMY_ROWS = 2        # gate rows of the pair's dummy units above and below
PAIR_PARTS      = 2        # grids a pair unit is split into, a substrate tie between them

# ----------------------------------------------------------------------------
# Kit layers (GDS layer, datatype)
# ----------------------------------------------------------------------------
ACTIV       = (1, 0)
GATPOLY     = (5, 0)
CONT        = (6, 0)
METAL1      = (8, 0)
METAL2      = (10, 0)
PSD         = (14, 0)
VIA1        = (19, 0)
VIA2        = (29, 0)
METAL3      = (30, 0)
NWELL       = (31, 0)
NBULAY      = (32, 0)
THICKGATEOX = (44, 0)
VIA3        = (49, 0)
METAL4      = (50, 0)
METAL4_TEXT = (50, 25)

# ----------------------------------------------------------------------------
# Drawing dimensions (um)
# ----------------------------------------------------------------------------
CUT          = 0.16    # Cnt.a
CUT_PITCH    = 0.34    # Cnt.a + Cnt.b
CUT_ACTIV    = 0.07    # Cnt.c
SD_ROW       = 0.38    # Cnt.f + Cnt.a + Cnt.f
ENDCAP       = 0.18    # Gat.c
COLUMN_GAP   = 0.25    # Gat.b1, between gates on neighbouring columns
SPINE        = 0.36    # contacted poly spine
SPINE_GAP    = 0.40    # spine to Activ
BAR          = 0.26    # Metal1 over a contact row
PAD          = 0.36    # Metal1 pad height under a Via1, M1.d area
METAL1_SPACE = 0.18    # M1.b
VIA          = 0.19
LINE         = 0.30    # Metal2 to Metal4, under the wide-metal width
PITCH        = 0.80
GRID_GAP     = 1.20
TAB          = 0.25    # frame corner to its Via1
TIE          = 0.30    # tie Activ width
TIE_PITCH    = 1.00    # contacts along a tie, within LU.d
TIE_SPACE    = 0.50    # grid Activ to tie Activ, above and below
PSD_GROW     = 0.05
PSD_PFET     = 0.40    # pSD.i1
NWELL_TIE    = 0.70    # NWell past its n-tie
HOLE_MARGIN  = 0.62    # hole edge to its p-tie Activ, NW.f1
RING         = 1.54    # NWell ring width
RING_TIE     = 0.62    # ring edge to its n-tie, NW.e1
NBULAY_GROW  = 0.77    # nBuLay past the hole
ROW_GAP      = 2.50
GLOBAL_GAP   = 2.00

# Global Metal4 lines, left to right
NETS  = ["vss", "vdd", "g12", "d3", "n2d", "ref", "vtd", "vts", "g4w", "g1h", "sel_wide", "sel_high"]
PORTS = ["g12", "ref", "vtd", "vts", "sel_wide", "sel_high", "vdd", "vss"]


def snap(value):
    return round(value * 200) / 200


# ----------------------------------------------------------------------------
# Device grids
# ----------------------------------------------------------------------------
@dataclass
class Device:
    """Columns of Activ crossed by gate rows; nodes[k] is the row below gate k.

    A node None is an uncontacted inner node of a stack, and a node starting
    with '.' is joined across the columns only. gates names each row's gate
    where they differ: rows on gate reach the spine at the left, the others
    a second spine at the right.
    """
    columns: int
    width: float
    length: float
    gate: str
    nodes: list
    pmos: bool = False
    gates: list = None


@dataclass
class Placed:
    left: float
    right: float
    top: float
    pins: list = field(default_factory=list)    # (net, x, y of the line's foot)


def split(fingers, width, length):
    """Columns and gate rows for a unit close to square."""
    best = None
    for columns in range(1, fingers + 1):
        if fingers % columns:
            continue
        rows = fingers // columns
        ratio = abs(math.log(columns * (width + COLUMN_GAP) / (rows * (length + SD_ROW))))
        if best is None or ratio < best[0]:
            best = (ratio, columns, rows)
    return best[1], best[2]


def alternate(source, drain, rows):
    return [source if k % 2 == 0 else drain for k in range(rows + 1)]


def fingered(fingers, width, length, gate, source, drain, pmos=False):
    columns, rows = split(fingers, width, length)
    return Device(columns, width, length, gate, alternate(source, drain, rows), pmos)


def dummy(columns, width, length, rows):
    return Device(columns, width, length, "vss", ["vss"] * (rows + 1))


class Core:
    def __init__(self):
        self.cell = gdstk.Cell("ptat_core")
        self.trunks = []    # (net, y, x of the leftmost stub)
        self.right = 0.0

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                      layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def cuts_along_x(self, x0, x1, y):
        count = max(1, int((x1 - x0 - 0.6) / TIE_PITCH) + 1)
        start = (x0 + x1) / 2 - (count - 1) * TIE_PITCH / 2
        for k in range(count):
            self.square(CONT, start + k * TIE_PITCH, y, CUT)

    def cuts_along_y(self, x, y0, y1):
        count = max(1, int((y1 - y0 - 0.6) / TIE_PITCH) + 1)
        start = (y0 + y1) / 2 - (count - 1) * TIE_PITCH / 2
        for k in range(count):
            self.square(CONT, x, start + k * TIE_PITCH, CUT)

    def tie(self, x0, y0, x1, y1, p_type, crossing=False):
        """Contacted tie strip with its Metal1, pSD for a substrate tie.

        A crossing strip overlaps the strips at its ends by TIE and keeps its
        contacts clear of theirs.
        """
        self.rect(ACTIV, x0, y0, x1, y1)
        inset = (TIE - BAR) / 2
        self.rect(METAL1, x0 + inset, y0 + inset, x1 - inset, y1 - inset)
        if p_type:
            self.rect(PSD, x0 - PSD_GROW, y0 - PSD_GROW, x1 + PSD_GROW, y1 + PSD_GROW)
        clear = TIE if crossing else 0.0
        if x1 - x0 > y1 - y0:
            self.cuts_along_x(x0 + clear, x1 - clear, (y0 + y1) / 2)
        else:
            self.cuts_along_y((x0 + x1) / 2, y0 + clear, y1 - clear)

    def grid(self, x, y, device):
        """Draws a device with its gate spine at x and its Activ from y up.

        Source and drain rows carry Metal1 bars to Metal2 lines at the right,
        the spine a Metal2 line at the left; every line rises to the channel.
        """
        rows = len(device.nodes) - 1
        gates = device.gates or [device.gate] * rows
        left_rows = [k for k in range(rows) if gates[k] == device.gate]
        right_rows = [k for k in range(rows) if gates[k] != device.gate]
        if len(set(gates)) > 2 or not left_rows:
            raise ValueError(f"grid on {device.gate}: gates {sorted(set(gates))} need more than two spines")
        if right_rows and device.length + SD_ROW - BAR - PAD < 2 * METAL1_SPACE:
            raise ValueError(f"grid on {device.gate}: L = {device.length} um leaves no room for the right spine's pads")
        activ_left = x + SPINE + SPINE_GAP
        column_pitch = device.width + COLUMN_GAP
        activ_right = activ_left + device.columns * column_pitch - COLUMN_GAP
        right_spine = activ_right + SPINE_GAP
        top = y + (rows + 1) * SD_ROW + rows * device.length

        def node_y(k):
            return y + k * (SD_ROW + device.length) + SD_ROW / 2

        def gate_y(k):
            return y + (k + 1) * SD_ROW + k * device.length + device.length / 2

        # Activ columns and gate rows
        for c in range(device.columns):
            left = activ_left + c * column_pitch
            self.rect(ACTIV, left, y, left + device.width, top)
        for k in range(rows):
            centre = gate_y(k)
            if k in left_rows:
                self.rect(GATPOLY, x, centre - device.length / 2, activ_right + ENDCAP, centre + device.length / 2)
            else:
                self.rect(GATPOLY, activ_left - ENDCAP, centre - device.length / 2, right_spine + SPINE,
                          centre + device.length / 2)
        if device.pmos:
            self.rect(PSD, activ_left - PSD_PFET, y - PSD_PFET, activ_right + PSD_PFET, top + PSD_PFET)

        # Left spine, contacted at each of its rows, Metal1 to one Via1
        low, high = gate_y(left_rows[0]), gate_y(left_rows[-1])
        self.rect(GATPOLY, x, low - device.length / 2, x + SPINE, high + device.length / 2)
        spine_x = x + SPINE / 2
        for k in left_rows:
            self.square(CONT, spine_x, gate_y(k), CUT)
        strip_bottom = min(low - 0.15, high - 0.25)
        self.rect(METAL1, spine_x - BAR / 2, strip_bottom, spine_x + BAR / 2, high + 0.15)
        self.square(VIA1, spine_x, high, VIA)
        placed = Placed(x, 0.0, top)
        placed.pins.append((device.gate, spine_x, high - 0.15))

        # Right spine: a pad and Via1 at each of its rows, joined on Metal2,
        # since the source and drain bars cross it on Metal1
        bus_start = activ_right + 0.6
        if right_rows:
            low, high = gate_y(right_rows[0]), gate_y(right_rows[-1])
            self.rect(GATPOLY, right_spine, low - device.length / 2, right_spine + SPINE, high + device.length / 2)
            pad_x = right_spine + SPINE / 2
            for k in right_rows:
                self.square(CONT, pad_x, gate_y(k), CUT)
                self.rect(METAL1, pad_x - BAR / 2, gate_y(k) - PAD / 2, pad_x + BAR / 2, gate_y(k) + PAD / 2)
                self.square(VIA1, pad_x, gate_y(k), VIA)
            placed.pins.append((gates[right_rows[0]], pad_x, low - 0.15))
            bus_start = pad_x + PITCH

        # Source and drain rows
        cuts = max(1, int((device.width - 2 * CUT_ACTIV + CUT_PITCH - CUT) / CUT_PITCH))
        span = cuts * CUT_PITCH - (CUT_PITCH - CUT)
        bused = [net for net in dict.fromkeys(device.nodes) if net and not net.startswith(".")]
        bus_x = {net: bus_start + k * PITCH for k, net in enumerate(bused)}
        first_cut = activ_left + (device.width - span) / 2
        for k, net in enumerate(device.nodes):
            if net is None:
                continue
            centre = node_y(k)
            for c in range(device.columns):
                start = activ_left + c * column_pitch + (device.width - span) / 2
                for n in range(cuts):
                    self.rect(CONT, start + n * CUT_PITCH, centre - CUT / 2, start + n * CUT_PITCH + CUT, centre + CUT / 2)
            last_cut = activ_left + (device.columns - 1) * column_pitch + (device.width + span) / 2
            bar_right = bus_x[net] + VIA / 2 + 0.05 if net in bus_x else last_cut + 0.05
            self.rect(METAL1, first_cut - 0.05, centre - BAR / 2, bar_right, centre + BAR / 2)
            if net in bus_x:
                self.square(VIA1, bus_x[net], centre, VIA)
        for net, line_x in bus_x.items():
            lowest = min(node_y(k) for k, node in enumerate(device.nodes) if node == net)
            placed.pins.append((net, line_x, lowest - 0.15))
        last = right_spine + SPINE if right_rows else activ_right + ENDCAP
        placed.right = (max(bus_x.values()) if bus_x else last) + LINE / 2
        return placed

    # ------------------------------------------------------------------------
    # Rows: grids, tie frame, wells, channel
    # ------------------------------------------------------------------------
    def row(self, y, devices, frame_net, well=None):
        """Places devices side by side in a tie frame; returns (trunk top, body top).

        well is None (substrate ties), "nwell" (n-ties in an NWell) or
        "isolated" (p-ties in the hole of an NWell ring over nBuLay).
        """
        grids, x = [], 0.0
        for device in devices:
            grids.append(self.grid(x, y, device))
            x = grids[-1].right + GRID_GAP
        box, frame_y = self.frame(grids, y, well != "nwell")

        # Frame pin on a Metal1 tab past the corner, where Via1 gets its endcap
        tab_x = box[2] + TAB
        self.rect(METAL1, box[2] - TIE, frame_y - BAR / 2, box[2] + 0.5, frame_y + BAR / 2)
        self.square(VIA1, tab_x, frame_y, VIA)
        risers = [(frame_net, tab_x, frame_y - 0.15)]

        if well == "nwell":
            box = (box[0] - NWELL_TIE, box[1] - NWELL_TIE, box[2] + NWELL_TIE, box[3] + NWELL_TIE)
            self.rect(NWELL, *box)
        elif well == "isolated":
            box, ring_pin = self.isolated_well(box)
            risers.append(ring_pin)
        self.right = max(self.right, box[2])

        # Channel: pins of the frame's net end on the frame, the rest on trunks
        for net, line_x, foot in [pin for grid in grids for pin in grid.pins]:
            if net == frame_net:
                self.rect(METAL2, line_x - LINE / 2, foot, line_x + LINE / 2, frame_y + 0.15)
                self.square(VIA1, line_x, frame_y, VIA)
            else:
                risers.append((net, line_x, foot))
        nets = [net for net in NETS if any(riser[0] == net for riser in risers)]
        trunk_y = {net: box[3] + 0.8 + k * PITCH for k, net in enumerate(nets)}
        for net, line_x, foot in risers:
            self.rect(METAL2, line_x - LINE / 2, foot, line_x + LINE / 2, trunk_y[net] + 0.15)
            self.square(VIA2, line_x, trunk_y[net], VIA)
        for net in nets:
            self.trunks.append((net, trunk_y[net], min(riser[1] for riser in risers if riser[0] == net)))
        return trunk_y[nets[-1]] + LINE / 2, box[3]

    def frame(self, grids, y, p_type):
        """Tie strips above and below the grids and between them; returns the box and the top strip's centre."""
        top = max(grid.top for grid in grids)
        left = grids[0].left - 0.5
        right = grids[-1].right + 0.7 + TIE
        bottom = y - TIE_SPACE - TIE
        upper = top + TIE_SPACE
        self.tie(left, bottom, right, bottom + TIE, p_type)
        self.tie(left, upper, right, upper + TIE, p_type)
        for grid in grids:
            self.tie(grid.left - 0.5, bottom, grid.left - 0.5 + TIE, upper + TIE, p_type, crossing=True)
        self.tie(right - TIE, bottom, right, upper + TIE, p_type, crossing=True)
        return (left, bottom, right, upper + TIE), upper + TIE / 2

    def isolated_well(self, frame):
        """NWell ring with its n-tie around the frame, nBuLay under the hole; returns the box and the ring's pin."""
        hole = (frame[0] - HOLE_MARGIN, frame[1] - HOLE_MARGIN, frame[2] + HOLE_MARGIN, frame[3] + HOLE_MARGIN)
        outer = (hole[0] - RING, hole[1] - RING, hole[2] + RING, hole[3] + RING)
        self.rect(NWELL, outer[0], outer[1], hole[0], outer[3])
        self.rect(NWELL, hole[2], outer[1], outer[2], outer[3])
        self.rect(NWELL, hole[0], outer[1], hole[2], hole[1])
        self.rect(NWELL, hole[0], hole[3], hole[2], outer[3])
        self.rect(NBULAY, hole[0] - NBULAY_GROW, hole[1] - NBULAY_GROW, hole[2] + NBULAY_GROW, hole[3] + NBULAY_GROW)

        reach = RING_TIE + TIE
        left, bottom, right, top = hole[0] - reach, hole[1] - reach, hole[2] + reach, hole[3] + reach
        self.tie(left, bottom, right, bottom + TIE, False)
        self.tie(left, top - TIE, right, top, False)
        self.tie(left, bottom, left + TIE, top, False, crossing=True)
        self.tie(right - TIE, bottom, right, top, False, crossing=True)
        pin_x = max(right - TIE - 0.6, frame[2] + TAB + PITCH)    # clear of the frame's riser
        self.square(VIA1, pin_x, top - TIE / 2, VIA)
        return outer, ("vdd", pin_x, top - TIE / 2 - 0.15)

    def globals(self):
        """Metal4 lines at the right, joined to every trunk of their net, and port labels."""
        line_x = {net: self.right + GLOBAL_GAP + k * PITCH for k, net in enumerate(NETS)}
        for net, y, leftmost in self.trunks:
            self.rect(METAL3, leftmost - LINE / 2, y - LINE / 2, line_x[net] + LINE / 2, y + LINE / 2)
            self.square(VIA3, line_x[net], y, VIA)
        for net in NETS:
            heights = [y for name, y, _ in self.trunks if name == net]
            if not heights:
                continue
            self.rect(METAL4, line_x[net] - LINE / 2, min(heights) - LINE, line_x[net] + LINE / 2, max(heights) + LINE)
            if net in PORTS:
                self.cell.add(gdstk.Label(net, (snap(line_x[net]), snap((min(heights) + max(heights)) / 2)),
                                          layer=METAL4_TEXT[0], texttype=METAL4_TEXT[1]))


# ----------------------------------------------------------------------------
# Floor plan, bottom to top
# ----------------------------------------------------------------------------
def finger(size):
    return size.w / size.ng


def stack(size, gate, top, bottom):
    """One unit of series segments, a column per finger; inner rows joined only across a unit's own fingers."""
    inner = [None if size.ng == 1 else f".s{k}" for k in range(size.segments - 1)]
    return Device(size.ng, finger(size), size.l, gate, [top, *inner, bottom])


def m1_array(size, on):
    """All M1 units in one grid, each unit on its own gate rows, the units on VTD at the centre.

    A unit spans the divisor of its fingers as rows that keeps the grid
    closest to square.
    """
    units = size.units
    best = None
    for rows in (r for r in range(1, size.ng + 1) if size.ng % r == 0):
        width = size.ng // rows * (finger(size) + COLUMN_GAP) + 2 * SPINE + 2 * SPINE_GAP + 3 * PITCH
        height = units * rows * (size.l + SD_ROW)
        ratio = abs(math.log(width / height))
        if best is None or ratio < best[0]:
            best = (ratio, rows)
    rows = best[1]
    first = (units - on) // 2
    gates = ["vtd" if first <= unit < first + on else "g1h" for unit in range(units) for _ in range(rows)]
    return Device(size.ng // rows, finger(size), size.l, "vtd", alternate("vts", "vtd", units * rows), gates=gates)


def switch(size, gate, source, drain, pmos=False):
    return fingered(size.ng, finger(size), size.l, gate, source, drain, pmos)


def rows_of_core():
    """Each row as (devices, frame net, well)."""
    n1_size, n2_size = SIZES["N1"], SIZES["N2"]
    if n1_size != Size(n2_size.w, n2_size.l, n2_size.ng) or n2_size.units != 8 or n1_size.units != 1:
        raise ValueError("the 3x3 centroid needs N1 and eight N2 units of one size")
    # Each unit is split into grids side by side, so that the frame's ties
    # between them keep every N+ part of the large units within LU.b. The
    # unit as a whole stays close to square.
    pair_finger = finger(n1_size)
    columns, rows = split(n1_size.ng, pair_finger, n1_size.l)
    if columns % PAIR_PARTS:
        raise ValueError(f"{columns} pair columns do not split into {PAIR_PARTS} grids")
    columns //= PAIR_PARTS
    n1 = [Device(columns, pair_finger, n1_size.l, "g12", alternate("vss", "g12", rows))] * PAIR_PARTS
    n2 = [Device(columns, pair_finger, n1_size.l, "g12", alternate("d3", "n2d", rows))] * PAIR_PARTS
    side = [dummy(1, pair_finger, n1_size.l, rows)]
    corner = [dummy(1, pair_finger, n1_size.l, PAIR_DUMMY_ROWS)]
    edge = [dummy(columns, pair_finger, n1_size.l, PAIR_DUMMY_ROWS)] * PAIR_PARTS

    # N1 at the centre of the 3x3, dummies all round
    plan = [corner + edge + edge + edge + corner,
            side + n2 + n2 + n2 + side,
            side + n2 + n1 + n2 + side,
            side + n2 + n2 + n2 + side,
            corner + edge + edge + edge + corner]
    core_rows = [(devices, "vss", None) for devices in plan]

    # N3 as one stack of segments; N5 and the NMOS switches beside it
    n3 = stack(SIZES["N3"], "vtd", "d3", "vss")
    n5 = switch(SIZES["N5"], "vtd", "n2d", "ref")
    switches = [switch(SIZES["SN"], "sel_wide", "vtd", "g4w"),
                switch(SIZES["SD"], "sel_high", "vss", "g4w"),
                switch(SIZES["TN"], "sel_high", "vtd", "g1h"),
                switch(SIZES["TD"], "sel_wide", "vts", "g1h")]
    core_rows.append(([n3, n5, *switches], "vss", None))

    # N4 units with dummies at both ends
    n4_size = SIZES["N4"]
    n4_dummy = dummy(n4_size.ng, finger(n4_size), n4_size.l, n4_size.segments)
    n4 = ([n4_dummy] + [stack(n4_size, "vtd", "vts", "vss") for _ in range(N4_ON)]
          + [stack(n4_size, "g4w", "vts", "vss") for _ in range(n4_size.units - N4_ON)] + [n4_dummy])
    core_rows.append((n4, "vss", None))

    pmos = [switch(SIZES["SP"], "sel_high", "vtd", "g4w", pmos=True),
            switch(SIZES["TP"], "sel_wide", "vtd", "g1h", pmos=True)]
    core_rows.append((pmos, "vdd", "nwell"))

    core_rows.append(([m1_array(SIZES["M1"], M1_ON)], "vts", "isolated"))
    return core_rows


BOTTOM_MARGIN = {None: TIE_SPACE + TIE, "nwell": TIE_SPACE + TIE + NWELL_TIE,
                 "isolated": TIE_SPACE + TIE + HOLE_MARGIN + RING}


def build():
    core = Core()
    trunk_top, body_top = -ROW_GAP, -ROW_GAP
    for devices, frame_net, well in rows_of_core():
        y = max(trunk_top + 1.0, body_top + ROW_GAP) + BOTTOM_MARGIN[well]
        trunk_top, body_top = core.row(y, devices, frame_net, well)
    core.globals()

    # One thick-oxide field over every device and tie
    box = core.cell.bounding_box()
    core.rect(THICKGATEOX, box[0][0] - 0.5, box[0][1] - 0.5, box[1][0] + 0.5, box[1][1] + 0.5)
    return core.cell


def main(argv):
    out = Path(argv[1] if len(argv) > 1 else "build/gds/ptat_core.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(build())
    library.write_gds(out)
    print(f"layout: {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
