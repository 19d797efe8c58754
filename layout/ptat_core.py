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
# Sizes (um), as in the core's schematic
# ----------------------------------------------------------------------------
PAIR_W          = 480.0    # N1 and each N2 unit, total width
PAIR_L          = 1.0
PAIR_FINGERS    = 48
PAIR_DUMMY_ROWS = 2        # gate rows of the dummy units above and below

N5_W            = 4.0
N5_L            = 4.0
N5_FINGERS      = 1

N3_FINGERS      = 24       # fingers of each segment
N3_FINGER_W     = 0.30
N3_SEGMENTS     = 4
N3_L            = 9.5      # each segment

N4_ON           = 3
N4_SWITCHED     = 3
N4_W            = 0.30
N4_SEGMENTS     = 4
N4_L            = 10.0     # each segment

M1_ON           = 3
M1_SWITCHED     = 5
M1_FINGERS      = 16
M1_FINGER_W     = 0.30
M1_L            = 2.2

SWITCH_N_W      = 0.5
SWITCH_N_L      = 0.5
SWITCH_P_W      = 1.0
SWITCH_P_L      = 0.5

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
COLUMN_GAP   = 0.40
SPINE        = 0.36    # contacted poly spine
SPINE_GAP    = 0.40    # spine to Activ
BAR          = 0.26    # Metal1 over a contact row
VIA          = 0.19
LINE         = 0.30    # Metal2 to Metal4, under the wide-metal width
PITCH        = 0.80
GRID_GAP     = 1.20
TIE          = 0.30    # tie Activ width
TIE_PITCH    = 1.00    # contacts along a tie, within LU.d
TIE_SPACE    = 0.50    # grid Activ to tie Activ, above and below
PSD_GROW     = 0.05
PSD_PFET     = 0.40    # pSD.i1
NWELL_TIE    = 0.70    # NWell past its n-tie
HOLE_MARGIN  = 1.00    # hole edge to Activ in the isolated well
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
    with '.' is joined across the columns only.
    """
    columns: int
    width: float
    length: float
    gate: str
    nodes: list
    pmos: bool = False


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
        activ_left = x + SPINE + SPINE_GAP
        column_pitch = device.width + COLUMN_GAP
        activ_right = activ_left + device.columns * column_pitch - COLUMN_GAP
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
            self.rect(GATPOLY, x, centre - device.length / 2, activ_right + ENDCAP, centre + device.length / 2)
        if device.pmos:
            self.rect(PSD, activ_left - PSD_PFET, y - PSD_PFET, activ_right + PSD_PFET, top + PSD_PFET)

        # Gate spine, contacted at each gate row
        self.rect(GATPOLY, x, gate_y(0) - device.length / 2, x + SPINE, gate_y(rows - 1) + device.length / 2)
        spine_x = x + SPINE / 2
        for k in range(rows):
            self.square(CONT, spine_x, gate_y(k), CUT)
        strip_bottom = min(gate_y(0) - 0.15, gate_y(rows - 1) - 0.25)
        self.rect(METAL1, spine_x - BAR / 2, strip_bottom, spine_x + BAR / 2, gate_y(rows - 1) + 0.15)
        self.square(VIA1, spine_x, gate_y(rows - 1), VIA)
        placed = Placed(x, 0.0, top)
        placed.pins.append((device.gate, spine_x, gate_y(rows - 1) - 0.15))

        # Source and drain rows
        cuts = max(1, int((device.width - 2 * CUT_ACTIV + CUT_PITCH - CUT) / CUT_PITCH))
        span = cuts * CUT_PITCH - (CUT_PITCH - CUT)
        bused = [net for net in dict.fromkeys(device.nodes) if net and not net.startswith(".")]
        bus_x = {net: activ_right + 0.6 + k * PITCH for k, net in enumerate(bused)}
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
        placed.right = (max(bus_x.values()) if bus_x else activ_right + ENDCAP) + LINE / 2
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
        tab_x = box[2] + 0.25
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
        pin_x = right - TIE - 0.6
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
def rows_of_core():
    """Each row as (devices, frame net, well)."""
    pair_finger = PAIR_W / PAIR_FINGERS
    columns, rows = split(PAIR_FINGERS, pair_finger, PAIR_L)
    n1 = Device(columns, pair_finger, PAIR_L, "g12", alternate("vss", "g12", rows))
    n2 = Device(columns, pair_finger, PAIR_L, "g12", alternate("d3", "n2d", rows))
    side = dummy(1, pair_finger, PAIR_L, rows)
    corner = dummy(1, pair_finger, PAIR_L, PAIR_DUMMY_ROWS)
    edge = dummy(columns, pair_finger, PAIR_L, PAIR_DUMMY_ROWS)

    # N1 at the centre of the 3x3, dummies all round
    plan = [[corner, edge, edge, edge, corner],
            [side, n2, n2, n2, side],
            [side, n2, n1, n2, side],
            [side, n2, n2, n2, side],
            [corner, edge, edge, edge, corner]]
    core_rows = [(devices, "vss", None) for devices in plan]

    segments = [".n3" + chr(ord("a") + k) for k in range(N3_SEGMENTS - 1)]
    n3 = Device(N3_FINGERS, N3_FINGER_W, N3_L, "vtd", ["d3", *segments, "vss"])
    n5 = fingered(N5_FINGERS, N5_W / N5_FINGERS, N5_L, "vtd", "n2d", "ref")
    switches = [Device(1, SWITCH_N_W, SWITCH_N_L, "sel_wide", ["vtd", "g4w"]),      # XSN
                Device(1, SWITCH_N_W, SWITCH_N_L, "sel_high", ["vss", "g4w"]),      # XSD
                Device(1, SWITCH_N_W, SWITCH_N_L, "sel_high", ["vtd", "g1h"]),      # XTN
                Device(1, SWITCH_N_W, SWITCH_N_L, "sel_wide", ["vts", "g1h"])]      # XTD
    core_rows.append(([n3, n5, *switches], "vss", None))

    # N4 units with dummies at both ends
    stack = ["vts", *[None] * (N4_SEGMENTS - 1), "vss"]
    n4_dummy = dummy(1, N4_W, N4_L, N4_SEGMENTS)
    n4 = ([n4_dummy] + [Device(1, N4_W, N4_L, "vtd", stack) for _ in range(N4_ON)]
          + [Device(1, N4_W, N4_L, "g4w", stack) for _ in range(N4_SWITCHED)] + [n4_dummy])
    core_rows.append((n4, "vss", None))

    pmos = [Device(1, SWITCH_P_W, SWITCH_P_L, "sel_high", ["vtd", "g4w"], pmos=True),   # XSP
            Device(1, SWITCH_P_W, SWITCH_P_L, "sel_wide", ["vtd", "g1h"], pmos=True)]   # XTP
    core_rows.append((pmos, "vdd", "nwell"))

    m1 = ([fingered(M1_FINGERS, M1_FINGER_W, M1_L, "vtd", "vtd", "vts") for _ in range(M1_ON)]
          + [fingered(M1_FINGERS, M1_FINGER_W, M1_L, "g1h", "vtd", "vts") for _ in range(M1_SWITCHED)])
    core_rows.append((m1, "vts", "isolated"))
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
