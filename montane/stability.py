# ============================================================================
# stability.py   follower phase margin on a checked operating point
# ============================================================================
"""Usage: python3 -m montane.stability (a signoff command bench)

The AC analysis needs an operating point at the corner's own temperature,
where Newton can miss the running core. For each range a DC sweep comes
down from the hot end (benches/stability_sweep.sp), where Newton follows the
running core. benches/stability.sp then finds its operating point by the
methods of METHODS in turn. An operating point counts only where VOUT and VTD agree with the
sweep's last point and the core runs.
"""

import os
import shutil
import subprocess
import sys

from montane import measure

SWEEP = "benches/stability_sweep.sp"
AC    = "benches/stability.sp"

RANGES  = (("wide", 0), ("high", 1))
# Newton with gmin and source stepping; the same with the kit's default gmin,
# which the extracted core's 800 fingers need less precisely here than in a
# DC sweep; a 500 us power-up transient.
METHODS = ("optran 1 1 1 100n 500u 0",
           "option gmin=1e-12\noptran 1 1 1 100n 500u 0",
           "optran 0 0 0 100n 500u 0")
AGREE_V = 2e-3     # about 1 C of VOUT in the wide range


class StabilityError(Exception):
    """A run that cannot give the figure."""


def point(rsel, method=None):
    """stability_point.inc: the range and the operating-point method."""
    lines = ["* stability_point.inc   written by montane.stability, do not edit", f".param rsel = {rsel}"]
    if method is not None:
        lines += [".control", method, ".endc"]
    return "\n".join(lines) + "\n"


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

    tried = []
    for number, method in enumerate(METHODS, start=1):
        run_name = f"ac_{name}_{number}"
        for stale in ("ac.params", "stability.txt"):
            if os.path.exists(os.path.join(folder, stale)):
                os.remove(os.path.join(folder, stale))
        with open(inc, "w", encoding="ascii") as handle:
            handle.write(point(rsel, method))
        errors = run(folder, run_name, deck(header, netlist, AC))
        if errors:
            tried.append(f"{run_name}: {errors[0]}")
            continue
        op = measure.read_params(os.path.join(folder, "ac.params"))
        off = disagreement(sweep, op)
        if off > AGREE_V or op.get("core_ua", 0.0) < measure.CORE_RUNNING_UA:
            tried.append(f"{run_name}: operating point {1e3 * off:.2f} mV from the sweep, core {op.get('core_ua', 0.0):g} uA")
            continue
        shutil.move(os.path.join(folder, "stability.txt"), os.path.join(folder, f"stability_{name}.txt"))
        return op["core_ua"], number
    raise StabilityError(f"{name} range: no operating point ({'; '.join(tried)}), see {folder}")


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        header = os.environ["SIGNOFF_HEADER"]
    except KeyError as error:
        print(f"stability: {error.args[0]} is not set; run as a signoff command bench", file=sys.stderr)
        return 2
    lines = []
    try:
        for name, rsel in RANGES:
            core, method = one_range(folder, header, netlist, name, rsel)
            lines += [f"core_{name}_ua = {core:.6g}", f"op_method_{name} = {method}"]
    except (StabilityError, measure.MeasureError, OSError) as error:
        print(f"stability: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return measure.main(["stability", folder])


if __name__ == "__main__":
    sys.exit(main())
