# ============================================================================
# ratio_budget.py   terms of the slope-ratio error, one change each
# ============================================================================
"""Usage: python3 -m montane.ratio_budget [--corner NAME] [--jobs N]

Copies ip/, benches/, signoff/ and montane/ to build/ratio_budget/VARIANT/,
makes one change to the copy's ip/ptat_core.spice, runs the transfer bench on
the schematics there with signoff sim and reads ratio_error_pct. The
square-law triode term is the closed form on the W/L of N3 and N4. Prints the
terms and writes build/ratio_budget/terms.csv.
"""

import argparse
import concurrent.futures
import csv
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
ROOT        = Path(__file__).resolve().parents[1]
OUT_DIR     = ROOT / "build" / "ratio_budget"
CORE        = Path("ip") / "ptat_core.spice"
TREES       = ("ip", "benches", "signoff", "montane")
CONFIG      = "signoff/montane_therm.toml"
BENCH       = "transfer"
FIGURE      = "ratio_error_pct"
SIGNOFF     = "signoff"
MAX_JOBS    = 3
CORE_END    = ".ends ptat_core"

N3          = "XN3"
N4_ALWAYS   = ("XN4a", "XN4b", "XN4c")
N4_WIDE     = ("XN4d", "XN4e", "XN4f")
N12         = ("XN1",) + tuple(f"XN2{unit}" for unit in "abcdefgh")
N2          = tuple(f"XN2{unit}" for unit in "abcdefgh")
N2_DRAIN    = "n2d"
N1_DRAIN    = "g12"
M1_PREFIX   = "XM1"
M1_HIGH_NET = "g1h"          # gate net of the M1 units enabled in the high-gain range only
M1_SWITCH   = ("XTN", "XTP", "XTD")
IC_SCALE    = 4

# signoff sim exits 1 when a specification row is missed. The figures are
# still printed then, so that exit code alone is not a failed run.
SIM_OK_RC   = (0, 1)

SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
               "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class BudgetError(Exception):
    """A run, an edit or a reading that cannot give a term."""


# ----------------------------------------------------------------------------
# SPICE text
# ----------------------------------------------------------------------------
def spice_number(token):
    """Value of a SPICE number such as 480u, 1.5u, 3meg or 24."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)", token.strip().lower())
    if not match:
        raise BudgetError(f"not a SPICE number: {token!r}")
    mantissa, suffix = match.groups()
    if not suffix:
        return float(mantissa)
    for unit in sorted(SPICE_SCALE, key=len, reverse=True):
        if suffix.startswith(unit):
            return float(mantissa) * SPICE_SCALE[unit]
    raise BudgetError(f"unknown scale suffix in {token!r}")


def _body(line):
    """Line without its inline comment."""
    for mark in (" $ ", "\t$ ", " ;"):
        line = line.split(mark, 1)[0]
    return line.rstrip()


def _find_device(lines, name):
    """Index of the one instance line of name."""
    hits = [k for k, line in enumerate(lines)
            if line.split() and line.split()[0].lower() == name.lower()]
    if not hits:
        raise BudgetError(f"{name}: no such device line")
    if len(hits) > 1:
        raise BudgetError(f"{name}: {len(hits)} device lines")
    index = hits[0]
    if index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+"):
        raise BudgetError(f"{name}: continued line, cannot edit")
    return index


def device_params(text, name):
    """Parameters of one instance line as {name: text value}."""
    lines = text.splitlines()
    params = {}
    for token in _body(lines[_find_device(lines, name)]).split()[1:]:
        key, equals, value = token.partition("=")
        if equals:
            params[key.lower()] = value
    return params


def width_over_length(text, name):
    """W/L of one device, or of a series stack of equal segments.

    A stack is the instances named name followed by one segment letter or
    number (XN3a to XN3d, XN4a1 to XN4a4); its W/L is W over the summed L.
    """
    names = [line.split()[0] for line in text.splitlines()
             if line.split() and re.fullmatch(rf"{re.escape(name)}[a-z0-9]?", line.split()[0], re.IGNORECASE)]
    if not names:
        raise BudgetError(f"{name}: no such device line")
    widths, length = set(), 0.0
    for item in names:
        params = device_params(text, item)
        for key in ("w", "l"):
            if key not in params:
                raise BudgetError(f"{item}: no {key}=")
        widths.add((spice_number(params["w"]), params.get("ng", "1")))
        length += spice_number(params["l"])
    if len(widths) != 1:
        raise BudgetError(f"{name}: segments of unequal width")
    return widths.pop()[0] / length


def triode_ratios(text):
    """a = (W/L of N3) / (W/L of the enabled N4 units), wide and high gain."""
    n3 = width_over_length(text, N3)
    always = sum(width_over_length(text, name) for name in N4_ALWAYS)
    wide = always + sum(width_over_length(text, name) for name in N4_WIDE)
    return n3 / wide, n3 / always


# ----------------------------------------------------------------------------
# Edits of the core
# ----------------------------------------------------------------------------
def delete_devices(text, names):
    """Text without the instance lines of names; every one must be there."""
    lines = text.splitlines(keepends=True)
    drop = {_find_device(lines, name) for name in names}
    return "".join(line for k, line in enumerate(lines) if k not in drop)


def scale_params(text, names, keys, factor):
    """Multiplies keys of each named instance by factor, suffix kept."""
    lines = text.splitlines(keepends=True)
    for name in names:
        index = _find_device(lines, name)
        body = _body(lines[index])
        comment = lines[index][len(body):]
        for key in keys:
            pattern = re.compile(rf"(?<=\s){key}=(\d+\.?\d*)([a-z]*)(?=\s|$)", re.IGNORECASE)
            hits = pattern.findall(body)
            if len(hits) != 1:
                raise BudgetError(f"{name}: {len(hits)} values of {key}=, expected 1")
            body = pattern.sub(lambda m: f"{key}={float(m.group(1)) * factor:g}{m.group(2)}", body)
        lines[index] = body + comment
    return "".join(lines)


def insert_before_end(text, line, end=CORE_END):
    """Adds line just before the subcircuit's .ends."""
    lines = text.splitlines(keepends=True)
    hits = [k for k, item in enumerate(lines) if item.strip().lower() == end.lower()]
    if len(hits) != 1:
        raise BudgetError(f"{len(hits)} lines '{end}', expected 1")
    lines.insert(hits[0], line + "\n")
    return "".join(lines)


# ----------------------------------------------------------------------------
# Variants
# ----------------------------------------------------------------------------
def m1_units(text):
    """Instance names of all M1 units and of the high-gain-only ones."""
    units, high = [], []
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0].upper().startswith(M1_PREFIX):
            units.append(tokens[0])
            if len(tokens) > 2 and tokens[2] == M1_HIGH_NET:
                high.append(tokens[0])
    if not units or not high or len(high) == len(units):
        raise BudgetError(f"M1 units: {len(units)} in all, {len(high)} high-gain only")
    return tuple(units), tuple(high)


def _baseline(text):
    return text


def _m1_bypassed(text):
    text = delete_devices(text, m1_units(text)[0] + M1_SWITCH)
    return insert_before_end(text, "Rbypass vtd vts 1m   $ M1 removed, VTS tied to VTD")


def _m1_fixed(text):
    return delete_devices(text, m1_units(text)[1] + M1_SWITCH)


def _n12_low_ic(text):
    return scale_params(text, N12, ("w", "ng"), IC_SCALE)


def _n2_drain_at_n1(text):
    """N2's drains held at N1's drain voltage by a series source."""
    lines = text.splitlines(keepends=True)
    for name in N2:
        index = _find_device(lines, name)
        tokens = lines[index].split()
        if tokens[1] != N2_DRAIN:
            raise BudgetError(f"{name}: drain {tokens[1]}, expected {N2_DRAIN}")
        lines[index] = lines[index].replace(f" {N2_DRAIN} ", " n2x ", 1)
    line = f"Edrain {N2_DRAIN} n2x {N2_DRAIN} {N1_DRAIN} 1   $ N2's drains at VDS of N1"
    return insert_before_end("".join(lines), line)


VARIANTS = {
    "baseline":    _baseline,
    "m1_bypassed": _m1_bypassed,
    "m1_fixed":    _m1_fixed,
    "n12_low_ic":  _n12_low_ic,
    "n2_drain_at_n1": _n2_drain_at_n1,
}


def apply_variant(name, text):
    return VARIANTS[name](text)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def parse_figures(output, bench=BENCH, corner="tt"):
    """Figures of the line 'BENCH CORNER: name=value, ...' as {name: float}."""
    head = f"{bench} {corner}:"
    lines = [line for line in output.splitlines() if line.startswith(head)]
    if len(lines) != 1:
        raise BudgetError(f"{len(lines)} lines '{head}', expected 1")
    figures = {}
    for item in lines[0][len(head):].split(","):
        name, equals, value = item.strip().partition("=")
        if not equals or not re.fullmatch(r"\w+", name):
            raise BudgetError(f"'{head}' not a figure: {item.strip()!r}")
        try:
            number = float(value)
        except ValueError:
            raise BudgetError(f"'{head}' {name}: not a number: {value!r}") from None
        if not math.isfinite(number):
            raise BudgetError(f"'{head}' {name}: not finite: {value!r}")
        figures[name] = number
    return figures


def figure(output, name=FIGURE, bench=BENCH, corner="tt"):
    figures = parse_figures(output, bench, corner)
    if name not in figures:
        raise BudgetError(f"'{bench} {corner}:' has no {name}")
    return figures[name]


def prepare(variant, out_dir, root=ROOT):
    """Fresh copy of the trees under out_dir/variant with the change made."""
    folder = out_dir / variant
    if folder.exists():
        shutil.rmtree(folder)
    for tree in TREES:
        shutil.copytree(root / tree, folder / tree,
                        ignore=shutil.ignore_patterns("__pycache__", "*.pyc"))
    core = folder / CORE
    core.write_text(apply_variant(variant, core.read_text()))
    return folder


def run_variant(variant, out_dir, corner):
    """ratio_error_pct of one variant. Raises BudgetError."""
    folder = prepare(variant, out_dir)
    command = [SIGNOFF, "sim", CONFIG, BENCH, "--corner", corner, "--schematic", "-j", "1"]
    log = folder / "sim.log"
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise BudgetError(f"{variant}: cannot start {SIGNOFF} ({error})") from None
    log.write_text(f"$ {' '.join(command)}\n{done.stdout}{done.stderr}")
    if done.returncode not in SIM_OK_RC:
        said = [line for line in (done.stdout + done.stderr).splitlines() if line.strip()]
        last = f" ({said[-1].strip()})" if said else ""
        raise BudgetError(f"{variant}: signoff sim exit {done.returncode}{last}, see {log}")
    try:
        return figure(done.stdout, FIGURE, BENCH, corner)
    except BudgetError as error:
        raise BudgetError(f"{variant}: {error}, see {log}") from None


def run_variants(out_dir, corner, jobs):
    """{variant: ratio_error_pct} for every variant, or BudgetError."""
    results, failures = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_variant, name, out_dir, corner): name for name in VARIANTS}
        for future in concurrent.futures.as_completed(futures):
            try:
                results[futures[future]] = future.result()
            except BudgetError as error:
                failures.append(str(error))
            except OSError as error:
                failures.append(f"{futures[future]}: {error}")
    if failures:
        raise BudgetError("runs failed:\n  " + "\n  ".join(sorted(failures)))
    return results


# ----------------------------------------------------------------------------
# Terms
# ----------------------------------------------------------------------------
def f_triode(a):
    """Vov / (n_s VD3) of the square law, f(a) = a + sqrt(a^2 - a)."""
    if a < 1:
        raise BudgetError(f"f(a) needs a >= 1, got {a:g}")
    return a + math.sqrt(a * a - a)


def triode_term_pct(a_wide, a_high):
    return 100.0 * (f_triode(a_high) / f_triode(a_wide) / (a_high / a_wide) - 1.0)


def budget(results, a_wide, a_high, corner):
    """Rows (term, pct, summed, from) and the note lines."""
    base = results["baseline"]
    rows = [
        ("triode square law", triode_term_pct(a_wide, a_high), True,
         f"closed form, a = {a_wide:.3g} / {a_high:.3g}"),
        ("moderate inversion N1/N2", base - results["n12_low_ic"], True,
         f"baseline minus n12_low_ic, N1/N2 w and ng x{IC_SCALE}"),
        ("M1 range switching", base - results["m1_fixed"], True,
         "baseline minus m1_fixed, high-gain-only units removed"),
        ("N1/N2 drain voltages", base - results["n2_drain_at_n1"], True,
         "baseline minus n2_drain_at_n1, N2's drains held at N1's"),
        ("M1 bypassed, VTS = VTD", base - results["m1_bypassed"], False,
         "baseline minus m1_bypassed, M1 replaced by 1 milliohm"),
    ]
    summed = sum(pct for _, pct, use, _ in rows if use)
    rows.append(("residual", base - summed, False, "baseline minus the summed terms"))
    rows.append(("baseline", base, False, f"{BENCH} bench {FIGURE} at {corner}"))
    notes = [
        "The summed terms are the triode, N1/N2, M1 range switching and drain rows.",
        "n2_drain_at_n1 puts a series source between N5 and N2 that holds N2's",
        "drains at N1's drain voltage, so its row is the term that drain-induced",
        "barrier lowering adds through their VDS difference.",
        "m1_bypassed puts Rbypass vtd vts 1m in place of M1, so VOUT follows",
        "VTD = VT + Vov and both slopes take the threshold drift of N3 and N4",
        "in place of m(T). That row is therefore not M1's term and is not summed.",
        f"n12_low_ic divides the inversion coefficient of N1/N2 by {IC_SCALE}, so its",
        "row is only part of the moderate-inversion term.",
        "The residual holds n_s, M1 with its wide-range units alone in both ranges and cross terms.",
        "The bench runs without mismatch, so N4 mismatch is in no row.",
    ]
    return rows, notes


def print_table(rows, notes, results, out=sys.stdout):
    out.write(f"{'term':<26}{'pct':>8}   from\n")
    for name, pct, use, source in rows:
        mark = "" if use or name in ("residual", "baseline") else ", not summed"
        out.write(f"{name:<26}{pct:>+8.2f}   {source}{mark}\n")
    out.write(f"\n{'variant':<26}{FIGURE:>16}\n")
    for name in VARIANTS:
        out.write(f"{name:<26}{results[name]:>+16.3f}\n")
    out.write("\n" + "\n".join(notes) + "\n")


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["term", "pct", "summed", "from"])
        for name, pct, use, source in rows:
            writer.writerow([name, f"{pct:.4f}", int(use), source])


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m montane.ratio_budget",
                                     description="terms of the slope-ratio error")
    parser.add_argument("--corner", default="tt", help="one corner of the sign-off configuration")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"runs at once, 1 to {MAX_JOBS}")
    parser.add_argument("--out", type=Path, default=OUT_DIR, help="output folder")
    args = parser.parse_args(argv)
    try:
        if not re.fullmatch(r"\w+", args.corner):
            raise BudgetError(f"one corner name expected, got {args.corner!r}")
        if not 1 <= args.jobs <= MAX_JOBS:
            raise BudgetError(f"--jobs must be 1 to {MAX_JOBS}")
        if shutil.which(SIGNOFF) is None:
            raise BudgetError(f"{SIGNOFF} not found on PATH")
        a_wide, a_high = triode_ratios((ROOT / CORE).read_text())
        args.out.mkdir(parents=True, exist_ok=True)
        results = run_variants(args.out, args.corner, args.jobs)
        rows, notes = budget(results, a_wide, a_high, args.corner)
        write_csv(args.out / "terms.csv", rows)
    except BudgetError as error:
        print(f"ratio_budget: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"ratio_budget: {error}", file=sys.stderr)
        return 1
    print(f"Slope-ratio budget at {args.corner}, {FIGURE} of the {BENCH} bench\n")
    print_table(rows, notes, results)
    print(f"\nterms.csv and run folders in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
