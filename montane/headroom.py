# ============================================================================
# headroom.py   saturation-margin bench on the core as configured
# ============================================================================
"""Usage: python3 -m montane.headroom (a signoff command bench)

The extracted core numbers its devices anew on every redraw, so the core's
saturated devices are picked by their terminal nets, written as ngspice
lists into core_devices.inc, and benches/headroom.sp runs with them.
"""

import os
import subprocess
import sys

from montane import measure

DECK = "benches/headroom.sp"

# N4's drain-side segments touch VTS and M1 sits in its own well on VTS.
# Gates on VTD are on in both ranges, g4w in the wide range, g1h in the
# high-gain range.
GATE_RANGES = {"vtd": "both", "g4w": "wide", "g1h": "high"}


class HeadroomError(Exception):
    """A netlist or run that cannot give the figure."""


def subcircuit(path, name):
    """Instance lines of one subcircuit, continuation lines joined."""
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise HeadroomError(f"{path}: cannot read ({error.strerror})") from None
    lines, inside, found = [], False, False
    for line in raw:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = found = True
        elif head == ".ends" and inside:
            inside = False
        elif inside and head.startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        elif inside and not head.startswith("*"):
            lines.append(line.split("$")[0])
    if not found:
        raise HeadroomError(f"{path}: no subcircuit {name}")
    return lines


def saturated_core_devices(lines):
    """NMOS instance names of the core that are meant to be saturated, by range."""
    picked = {"both": [], "wide": [], "high": []}
    for line in lines:
        words = line.lower().split()
        if len(words) < 6 or not words[0].startswith("x") or words[5] != "sg13_hv_nmos":
            continue
        name, drain, gate, source, bulk = words[:5]
        ends = {drain, source}
        if ends == {"ref", "n2d"} and gate == "vtd":
            picked["both"].append(name)
        elif "vts" in ends and bulk == "vss" and gate in ("vtd", "g4w") and ends != {"vts", "vtd"}:
            picked[GATE_RANGES[gate]].append(name)
        elif ends == {"vtd", "vts"} and bulk == "vts" and gate in ("vtd", "g1h"):
            picked[GATE_RANGES[gate]].append(name)
    for key in ("both", "wide", "high"):
        if not picked[key]:
            raise HeadroomError(f"no saturated core device on in the {key} range(s)")
    return picked


def device_lists(picked):
    """core_devices.inc, a control block that sets the three lists."""
    lines = ["* core_devices.inc   written by montane.headroom, do not edit", ".control"]
    for key in ("both", "wide", "high"):
        names = " ".join(f"xcore.{name}" for name in picked[key])
        lines.append(f"set core_{key} = ( {names} )")
    return "\n".join(lines + [".endc", ""])


def main():
    try:
        folder, netlist, header = measure.signoff_env()
    except measure.MeasureError as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 2
    try:
        picked = saturated_core_devices(subcircuit(netlist, "ptat_core"))
        with open(os.path.join(folder, "core_devices.inc"), "w", encoding="ascii") as handle:
            handle.write(device_lists(picked))
        with open(DECK, encoding="ascii") as handle:
            body = handle.read()
        deck = os.path.join(folder, "run.sp")
        with open(deck, "w", encoding="ascii") as handle:
            handle.write(f"* headroom run, written by montane.headroom\n.include {header}\n.include {netlist}\n"
                         f".include core_devices.inc\n{body.split(chr(10), 1)[1]}")
        with open(os.path.join(folder, "run.log"), "w", encoding="ascii") as log:
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        if result.returncode != 0:
            raise HeadroomError(f"ngspice exited with {result.returncode}, see {folder}/run.log")
    except (HeadroomError, OSError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 2
    print(f"core_devices = {sum(len(names) for names in picked.values())}")
    return measure.main(["headroom", folder])


if __name__ == "__main__":
    sys.exit(main())
