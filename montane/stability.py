# ============================================================================
# stability.py   follower phase margin on a checked operating point
# ============================================================================
"""Usage: python3 -m montane.stability (a signoff command bench)

The AC analysis needs an operating point at the corner's own temperature,
where Newton can miss the running core. For each range a DC sweep comes
down from the hot end (benches/stability_sweep.sp), where Newton follows the
running core, and writes every node voltage at the corner's temperature.
benches/stability.sp takes them as nodesets, so Newton starts beside the
running core. An operating point counts only where VOUT and VTD agree with
the sweep's last point and the core runs.
"""

import os
import shutil
import subprocess
import sys

from montane import measure

SWEEP = "benches/stability_sweep.sp"
AC    = "benches/stability.sp"

RANGES  = (("wide", 0), ("high", 1))
# Newton from the nodesets, then gmin and source stepping, then a 500 us
# power-up transient.
METHOD  = "optran 1 1 1 100n 500u 0"
AGREE_V = 2e-3     # about 1 C of VOUT in the wide range


class StabilityError(Exception):
    """A run that cannot give the figure."""


def point(rsel, nodesets=None):
    """stability_point.inc: the range and, for the AC deck, nodesets and method."""
    lines = ["* stability_point.inc   written by montane.stability, do not edit", f".param rsel = {rsel}"]
    if nodesets is not None:
        lines += nodesets + [".control", METHOD, ".endc"]
    return "\n".join(lines) + "\n"


def nodesets(path):
    """.nodeset lines from the .ic lines that ngspice's wrnodev writes."""
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise StabilityError(f"{path}: cannot read ({error.strerror})") from None
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.startswith("*"):
            continue
        words = line.replace("=", " = ").split()
        if len(words) != 4 or words[0].lower() != ".ic" or words[2] != "=" or not words[1].lower().startswith("v("):
            raise StabilityError(f"{path}:{number}: not an .ic line: {line!r}")
        try:
            value = float(words[3])
        except ValueError:
            raise StabilityError(f"{path}:{number}: not a number: {words[3]!r}") from None
        lines.append(f".nodeset {words[1]}={value:.9g}")
    if not lines:
        raise StabilityError(f"{path}: no node voltage")
    return lines


def deck(header, netlist, body_path):
    """A run deck: the corner's header, the configured core and a bench deck."""
    with open(body_path, encoding="ascii") as handle:
        body = handle.read()
    title, _, rest = body.partition("\n")
    return f"{title}\n.include {header}\n.include {netlist}\n{rest}"


def log_errors(text):
    """Lines of an ngspice log that make its results worthless."""
    marks = ("Error", "error:", "Timestep too small", "simulation(s) aborted")
    return [line.strip() for line in text.splitlines() if line.lstrip().startswith(marks)]


def run(folder, name, text):
    """Runs one deck; returns the error lines of its log."""
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w", encoding="ascii") as handle:
        handle.write(text)
    log_path = os.path.join(folder, f"{name}.log")
    with open(log_path, "w", encoding="ascii") as log:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(log_path, encoding="ascii", errors="replace") as log:
        errors = log_errors(log.read())
    if result.returncode != 0 and not errors:
        errors = [f"ngspice exited with {result.returncode}"]
    return errors


def disagreement(sweep, op):
    """Largest difference of VOUT and VTD between the sweep's end and the operating point."""
    for name, values in (("sweep", sweep), ("operating point", op)):
        for key in ("vout", "xdut.vtd"):
            if key not in values:
                raise StabilityError(f"{name} gave no value for {key}")
    return max(abs(sweep["vout"] - op["vout"]), abs(sweep["xdut.vtd"] - op["xdut.vtd"]))


def one_range(folder, header, netlist, name, rsel):
    """Core current of one range; leaves stability_NAME.txt."""
    inc = os.path.join(folder, "stability_point.inc")
    with open(inc, "w", encoding="ascii") as handle:
        handle.write(point(rsel))
    errors = run(folder, f"sweep_{name}", deck(header, netlist, SWEEP))
    if errors:
        raise StabilityError(f"sweep_{name}: {errors[0]}, see {folder}/sweep_{name}.log")
    sweep = measure.read_params(os.path.join(folder, "sweep.params"))

    for stale in ("ac.params", "stability.txt"):
        if os.path.exists(os.path.join(folder, stale)):
            os.remove(os.path.join(folder, stale))
    with open(inc, "w", encoding="ascii") as handle:
        handle.write(point(rsel, nodesets(os.path.join(folder, "sweep_nodes.ic"))))
    errors = run(folder, f"ac_{name}", deck(header, netlist, AC))
    if errors:
        raise StabilityError(f"ac_{name}: {errors[0]}, see {folder}/ac_{name}.log")
    op = measure.read_params(os.path.join(folder, "ac.params"))
    off = disagreement(sweep, op)
    if off <= AGREE_V and op.get("core_ua", 0.0) >= measure.CORE_RUNNING_UA:
        shutil.move(os.path.join(folder, "stability.txt"), os.path.join(folder, f"stability_{name}.txt"))
        return op["core_ua"]
    raise StabilityError(f"ac_{name}: operating point {1e3 * off:.2f} mV from the sweep, "
                         f"core {op.get('core_ua', 0.0):g} uA, see {folder}")


def main():
    try:
        folder, netlist, header = measure.signoff_env()
    except measure.MeasureError as error:
        print(f"stability: {error}", file=sys.stderr)
        return 2
    lines = []
    try:
        for name, rsel in RANGES:
            core = one_range(folder, header, netlist, name, rsel)
            lines.append(f"core_{name}_ua = {core:.6g}")
    except (StabilityError, measure.MeasureError, OSError) as error:
        print(f"stability: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return measure.main(["stability", folder])


if __name__ == "__main__":
    sys.exit(main())
