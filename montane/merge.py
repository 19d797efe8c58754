# ============================================================================
# merge.py   parallel fingers of an extracted netlist merged
# ============================================================================
"""Usage: python3 -m montane.merge IN OUT

Reads a flat extracted netlist, such as signoff extract writes, and writes
the same circuit with the parallel fingers of each MOS device as one
instance. Fingers merge where model, gate, bulk, the drain-source pair,
width, length and every other parameter agree, and where they are at least
1 um wide. The merged instance keeps the finger's w and l and takes m as the
finger count, with ad, as, pd and ps the mean over its fingers. A finger
with drain and source swapped gives its ad and pd to the group's as and ps.
Devices with all four terminals on one net are dropped. Capacitors,
resistors and every other element are kept as read. Exits 1 on a netlist
that cannot be read or merged, and then leaves no OUT behind.

The kit's MOS subcircuit sets the gate resistance per finger and the bulk
resistors to 0.002 ng/w, so one instance of ng fingers has gate and bulk
resistances far above those of ng separate fingers. m scales every part of
the device, and its VT and mobility draws have the sigma of the whole area.
"""

import os
import sys

from montane.ratio_budget import BudgetError, spice_number

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
JUNCTIONS  = ("ad", "as", "pd", "ps")
SWAPPED    = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SIZES      = ("w", "l", "ng", "m", *JUNCTIONS)
SCALES     = {"w": (1e-6, "u"), "l": (1e-6, "u"), "ad": (1e-12, "p"), "as": (1e-12, "p"),
              "pd": (1e-6, "u"), "ps": (1e-6, "u")}
CARDS_KEPT = (".global",)
GRID_M     = 1e-12     # sizes compare on a 1 pm grid
NO_AREA    = 1e-50     # the kit computes all four junctions below this as
# The kit draws w and l once per instance, so m copies share one width and
# one length draw. Fingers narrower than this stay apart, since merged their
# width draw would move the untrimmed spread (design notes, section 13).
MERGE_MIN_W = 1e-6


class MergeError(Exception):
    """A netlist that cannot be read or merged."""


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def logical_lines(text, where):
    """(line number, text) with continuations joined and comments dropped."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split(" $ ")[0].split("\t$ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MergeError(f"{where}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line.strip()))
    return lines


def number(text, where):
    try:
        return spice_number(text)
    except BudgetError as error:
        raise MergeError(f"{where}: {error}") from None


class Finger:
    """One MOS instance as read."""

    def __init__(self, tokens, where):
        self.where = where
        self.name = tokens[0]
        plain = [token for token in tokens[1:] if "=" not in token]
        if tokens[1:len(plain) + 1] != plain:
            raise MergeError(f"{where}: {self.name}: nodes or model after a parameter")
        if len(plain) != 5:
            raise MergeError(f"{where}: {self.name}: {len(plain) - 1} nodes, a MOS has 4")
        self.nodes, self.model = plain[:4], plain[4]
        self.params = {}
        for pair in tokens[len(plain) + 1:]:
            key, _, value = pair.partition("=")
            key = key.lower()
            if not key or not value:
                raise MergeError(f"{where}: {self.name}: not a parameter: {pair!r}")
            if key in self.params:
                raise MergeError(f"{where}: {self.name}: {key} given twice")
            self.params[key] = value
        for key in ("w", "l"):
            if key not in self.params:
                raise MergeError(f"{where}: {self.name} has no {key}")
        self.values = {key: number(self.params.get(key, "0"), f"{where}: {self.name}: {key}")
                       for key in ("w", "l", *JUNCTIONS)}
        if self.values["w"] <= 0 or self.values["l"] <= 0:
            raise MergeError(f"{where}: {self.name}: w and l must be positive")
        self.fingers, self.copies = (self.count(key) for key in ("ng", "m"))

    def count(self, key):
        value = number(self.params.get(key, "1"), f"{self.where}: {self.name}: {key}")
        if value < 1 or value != int(value):
            raise MergeError(f"{self.where}: {self.name}: not a count: {key}={self.params[key]}")
        return int(value)

    @property
    def shorted(self):
        return len({node.lower() for node in self.nodes}) == 1

    @property
    def junctions_given(self):
        return self.values["as"] > NO_AREA

    def key(self):
        """Fingers with equal keys are parallel and alike."""
        drain, gate, source, bulk = (node.lower() for node in self.nodes)
        others = tuple(sorted((key, value.lower()) for key, value in self.params.items() if key not in SIZES))
        # Where as is zero the kit draws the junctions itself, oriented, and
        # ignores ad, pd and ps.
        ends = frozenset((drain, source)) if self.junctions_given else (drain, source)
        alone = self.name if self.values["w"] / self.fingers < MERGE_MIN_W * (1 - 1e-9) else ""
        return (self.model.lower(), gate, bulk, ends, round(self.values["w"] / GRID_M),
                round(self.values["l"] / GRID_M), self.fingers, self.junctions_given, others, alone)


class Subcircuit:
    """One .subckt: its header, fingers and kept elements in the order read."""

    def __init__(self, header):
        self.header = header
        self.items = []      # ("finger", Finger) or ("kept", text)


def read(text, where="netlist"):
    """Cards kept outside subcircuits, and the subcircuits."""
    cards, circuits, inside = [], [], None
    for number_, line in logical_lines(text, where):
        at = f"{where}:{number_}"
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt":
            if inside is not None:
                raise MergeError(f"{at}: .subckt inside .subckt {inside.header.split()[1]}")
            if len(tokens) < 3:
                raise MergeError(f"{at}: .subckt with no name or ports")
            inside = Subcircuit(line)
        elif head == ".ends":
            if inside is None:
                raise MergeError(f"{at}: .ends with no .subckt")
            circuits.append(inside)
            inside = None
        elif head == ".end":
            if inside is not None:
                raise MergeError(f"{at}: .end inside .subckt")
        elif head.startswith("."):
            if head not in CARDS_KEPT or inside is not None:
                raise MergeError(f"{at}: {tokens[0]} is not a card of a flat extraction")
            cards.append(line)
        elif inside is None:
            raise MergeError(f"{at}: {tokens[0]} outside any .subckt")
        else:
            inside.items.append(element(tokens, line, at))
    if inside is not None:
        raise MergeError(f"{where}: .subckt {inside.header.split()[1]} has no .ends")
    if not circuits:
        raise MergeError(f"{where}: no .subckt")
    return cards, circuits


def element(tokens, line, at):
    """A MOS finger, or a checked line kept as read."""
    letter = tokens[0][0].upper()
    if letter == "X" and any(token.lower() in MOS_MODELS for token in tokens[1:] if "=" not in token):
        return ("finger", Finger(tokens, at))
    if letter in "CR":
        if len(tokens) < 4 or "=" in "".join(tokens[1:4]):
            raise MergeError(f"{at}: {tokens[0]} needs two nodes and a value")
        number(tokens[3], f"{at}: {tokens[0]}")
        return ("kept", line)
    if letter in "DXQ" and len(tokens) >= 4:
        return ("kept", line)
    raise MergeError(f"{at}: not an element of an extraction: {line!r}")


# ----------------------------------------------------------------------------
# Merging
# ----------------------------------------------------------------------------
class Group:
    """Parallel fingers, oriented as the first one read."""

    def __init__(self, finger):
        self.first = finger
        self.copies = 0
        self.sums = dict.fromkeys(JUNCTIONS, 0.0)

    def add(self, finger):
        drain, source = (node.lower() for node in (finger.nodes[0], finger.nodes[2]))
        swapped = drain != source and drain == self.first.nodes[2].lower()
        for key in JUNCTIONS:
            self.sums[key] += finger.copies * finger.values[SWAPPED[key] if swapped else key]
        self.copies += finger.copies

    def text(self):
        first = self.first
        sizes = {key: first.values[key] for key in ("w", "l")}
        if first.junctions_given:
            sizes |= {key: total / self.copies for key, total in self.sums.items()}
        shown = [f"{key}={value / SCALES[key][0]:.9g}{SCALES[key][1]}" for key, value in sizes.items()]
        if first.fingers > 1:
            shown.append(f"ng={first.fingers}")
        shown.append(f"m={self.copies}")
        others = [f"{key}={value}" for key, value in first.params.items() if key not in SIZES]
        if not first.junctions_given:
            others.append("as=0")
        return " ".join([first.name, *first.nodes, first.model, *shown, *others])


def merge_subcircuit(circuit):
    """Lines of the merged subcircuit and its counts."""
    groups, order, kept = {}, [], []
    counts = {"read": 0, "dropped": 0, "devices": 0, "capacitors": 0}
    for kind, item in circuit.items:
        if kind == "kept":
            kept.append(item)
            counts["capacitors"] += item[0].upper() == "C"
            continue
        counts["read"] += 1
        if item.shorted:
            counts["dropped"] += 1
            continue
        key = item.key()
        if key not in groups:
            groups[key] = Group(item)
            order.append(key)
        groups[key].add(item)
    counts["devices"] = len(order)
    lines = [circuit.header, *(groups[key].text() for key in order), *kept,
             f".ends {circuit.header.split()[1]}"]
    return lines, counts


def merge(text, where="netlist"):
    """Merged netlist text, with a title, and counts summed over its subcircuits."""
    cards, circuits = read(text, where)
    names = ", ".join(circuit.header.split()[1] for circuit in circuits)
    lines = [f"* {names}, parallel fingers merged by montane.merge from {where}", *cards]
    total = dict.fromkeys(("read", "dropped", "devices", "capacitors"), 0)
    for circuit in circuits:
        body, counts = merge_subcircuit(circuit)
        lines += body
        total = {key: total[key] + counts[key] for key in total}
    if total["devices"] == 0:
        raise MergeError(f"{where}: no MOS device to simulate")
    return "\n".join(lines) + "\n", total


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print(__doc__.splitlines()[0], file=sys.stderr)
        return 2
    source, target = argv
    try:
        try:
            with open(source, encoding="ascii") as handle:
                text = handle.read()
        except (OSError, UnicodeDecodeError) as error:
            raise MergeError(f"{source}: cannot read ({error})") from None
        merged, counts = merge(text, source)
    except MergeError as error:
        print(f"merge: {error}", file=sys.stderr)
        if os.path.exists(target):
            os.remove(target)
        return 1
    partial = f"{target}.partial"
    with open(partial, "w", encoding="ascii") as handle:
        handle.write(merged)
    os.replace(partial, target)
    print(f"fingers_read = {counts['read']}")
    print(f"dummies_dropped = {counts['dropped']}")
    print(f"devices = {counts['devices']}")
    print(f"capacitors = {counts['capacitors']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
