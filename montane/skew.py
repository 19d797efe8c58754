# ============================================================================
# skew.py   transfer figures with every finger narrower and wider
# ============================================================================
"""Usage: python3 -m montane.skew [--corners tt,ss_cold,ff_hot] [--jobs N]

Copies ip/*.spice to build/skew/VARIANT/ with the width of every MOS finger
changed by DELTA (w changes by ng x DELTA), writes a configuration beside
the copies that reads them, runs the transfer bench on the schematics at
each corner and prints the figures. The nominal variant is an unchanged copy run the same way.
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

from montane import ratio_budget

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
ROOT        = Path(__file__).resolve().parents[1]
OUT_DIR     = Path("build") / "skew"
CONFIG      = Path("signoff") / "montane_therm.toml"
IP_DIR      = Path("ip")
BENCH       = "transfer"
CORNERS     = ("tt", "ss_cold", "ff_hot")
SIGNOFF     = "signoff"
MAX_JOBS    = 3
FINGER_STEP = 20e-9
VARIANTS    = {"nominal": 0.0, "narrow": -FINGER_STEP, "wide": +FINGER_STEP}
FIGURES     = ("slope_wide_mv_k", "ratio_error_pct", "residual_wide_c",
               "residual_high_gain_c", "vout_min_v", "vout_max_v", "core_min_ua")
MODEL_W_MIN = 0.30e-6

# signoff sim exits 1 when a specification row is missed; the figures are
# printed all the same.
SIM_OK_RC   = (0, 1)

MOS_MODEL   = re.compile(r"sg13_(hv|lv)_(nmos|pmos)$", re.IGNORECASE)


class SkewError(Exception):
    """An edit, a run or a reading that cannot give a figure."""


# ----------------------------------------------------------------------------
# SPICE text
# ----------------------------------------------------------------------------
def spice_number(token):
    """Value of a SPICE number such as 4.8u, 1.5, 3meg."""
    try:
        return ratio_budget.spice_number(token)
    except ratio_budget.BudgetError as error:
        raise SkewError(str(error)) from None


def split_comment(line):
    """Body and inline comment ('$' or ';') of a netlist line."""
    match = re.search(r"\s[$;]", line)
    if not match:
        return line.rstrip("\n"), ""
    return line[:match.start()], line[match.start():].rstrip("\n")


def is_mos_instance(tokens):
    """A subcircuit instance of a kit MOS: X name, four nodes, the model."""
    return (len(tokens) >= 6 and tokens[0][:1].upper() == "X"
            and bool(MOS_MODEL.match(tokens[5])))


def skew_line(line, delta):
    """One netlist line with w changed by ng x delta; other lines unchanged.

    Returns the line and the new finger width in metres (None if untouched).
    """
    body, comment = split_comment(line)
    tokens = body.split()
    if not is_mos_instance(tokens):
        return line, None
    params = {}
    for token in tokens[6:]:
        key, equals, value = token.partition("=")
        if not equals:
            raise SkewError(f"{tokens[0]}: not a parameter: {token!r}")
        params[key.lower()] = value
    if "w" not in params:
        return line, None
    width = spice_number(params["w"])
    fingers = spice_number(params.get("ng", "1"))
    if fingers < 1 or fingers != int(fingers):
        raise SkewError(f"{tokens[0]}: ng={params.get('ng')} is not a finger count")
    if width <= 0:
        raise SkewError(f"{tokens[0]}: w={params['w']} is not a width")
    fingers = int(fingers)
    new_width = width + fingers * delta
    if new_width <= 0:
        raise SkewError(f"{tokens[0]}: w={params['w']} with {fingers} fingers leaves no width")
    text = f"{new_width * 1e6:.6g}u"
    new_body = re.sub(r"(?<=\s)w=\S+", lambda _: f"w={text}", body, count=1, flags=re.IGNORECASE)
    ending = "\n" if line.endswith("\n") else ""
    return new_body + comment + ending, new_width / fingers


def skew_netlist(text, delta):
    """Netlist text with every MOS finger changed; narrowest finger after."""
    lines = text.splitlines(keepends=True)
    out, narrowest = [], math.inf
    for k, line in enumerate(lines):
        new, finger = skew_line(line, delta)
        if finger is not None:
            if k + 1 < len(lines) and lines[k + 1].lstrip().startswith("+"):
                raise SkewError(f"{line.split()[0]}: continued line, cannot edit")
            narrowest = min(narrowest, finger)
        out.append(new)
    return "".join(out), narrowest


# ----------------------------------------------------------------------------
# Configuration of a variant
# ----------------------------------------------------------------------------
def derived_config(text, name, schematic):
    """Configuration text that reads the copied schematics under another name.

    Runs pass --schematic, so a drawn cell is simulated from its copy too.
    """
    lines = text.splitlines()
    tables = [k for k, line in enumerate(lines) if line.lstrip().startswith("[")]
    top = lines[:tables[0]] if tables else lines
    if any(re.match(r"\s*name\s*=", line) for line in top):
        raise SkewError("the configuration already has a name")
    hits = [k for k, line in enumerate(lines) if re.match(r"\s*schematic\s*=", line)]
    if len(hits) != 1:
        raise SkewError(f"{len(hits)} schematic keys in the configuration, expected 1")
    lines[hits[0]] = f'schematic = "{schematic}"'
    head = [k for k, line in enumerate(lines) if re.match(r"include\s*=", line)]
    if len(head) != 1:
        raise SkewError(f"{len(head)} include keys in the configuration, expected 1")
    lines.insert(head[0] + 1, f'name    = "{name}"')
    return "\n".join(lines) + "\n"


def prepare(variant, delta, out_dir, root=ROOT):
    """Skewed copies of ip/*.spice and their configuration; returns its path."""
    folder = root / out_dir / variant
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    sources = sorted((root / IP_DIR).glob("*.spice"))
    if not sources:
        raise SkewError(f"no netlists in {root / IP_DIR}")
    narrowest = math.inf
    for source in sources:
        text, finger = skew_netlist(source.read_text(), delta)
        (folder / source.name).write_text(text)
        narrowest = min(narrowest, finger)
    config = folder / "montane_therm.toml"
    config.write_text(derived_config((root / CONFIG).read_text(), f"skew-{variant}",
                                     (out_dir / variant / "{cell}.spice").as_posix()))
    return config.relative_to(root), narrowest


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def parse_figures(output, bench, corner):
    """Figures of the line 'BENCH CORNER: name=value, ...' as {name: float}."""
    head = f"{bench} {corner}:"
    lines = [line for line in output.splitlines() if line.startswith(head)]
    if len(lines) != 1:
        raise SkewError(f"{len(lines)} lines '{head}', expected 1")
    figures = {}
    for item in lines[0][len(head):].split(","):
        name, equals, value = item.strip().partition("=")
        if not equals or not re.fullmatch(r"\w+", name):
            raise SkewError(f"'{head}' not a figure: {item.strip()!r}")
        try:
            number = float(value)
        except ValueError:
            raise SkewError(f"'{head}' {name}: not a number: {value!r}") from None
        if not math.isfinite(number):
            raise SkewError(f"'{head}' {name}: not finite: {value!r}")
        figures[name] = number
    return figures


def run_sim(config, bench, corner, log, extra=(), root=ROOT):
    """Output of one signoff sim run; raises SkewError on a failed run."""
    command = [SIGNOFF, "sim", str(config), bench, "--corner", corner, "--schematic", "-j", "1", *extra]
    try:
        done = subprocess.run(command, cwd=root, capture_output=True, text=True)
    except OSError as error:
        raise SkewError(f"cannot start {SIGNOFF} ({error})") from None
    log.write_text(f"$ {' '.join(command)}\n{done.stdout}{done.stderr}")
    if done.returncode not in SIM_OK_RC:
        said = [line for line in (done.stdout + done.stderr).splitlines() if line.strip()]
        last = f" ({said[-1].strip()})" if said else ""
        raise SkewError(f"{config} {bench} {corner}: exit {done.returncode}{last}, see {log}")
    return done.stdout


def run_variant(variant, config, corners):
    """{corner: figures} of one variant, corners one after another."""
    results = {}
    for corner in corners:
        log = ROOT / config.parent / f"{BENCH}_{corner}.log"
        output = run_sim(config, BENCH, corner, log)
        try:
            results[corner] = parse_figures(output, BENCH, corner)
        except SkewError as error:
            raise SkewError(f"{variant} {corner}: {error}, see {log}") from None
    return results


def run_each(function, keys, jobs):
    """{key: function(key)} in the order of keys, jobs at a time; all failures raised together."""
    results, failures = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(function, key): key for key in keys}
        for future in concurrent.futures.as_completed(futures):
            try:
                results[futures[future]] = future.result()
            except SkewError as error:
                failures.append(str(error))
    if failures:
        raise SkewError("runs failed:\n  " + "\n  ".join(sorted(failures)))
    return {key: results[key] for key in keys}


def format_table(results, corners, figures=FIGURES):
    """Text table, one row a variant and corner."""
    lines = [f"{'variant':<9}{'corner':<9}" + "".join(f"{name:>22}" for name in figures)]
    for variant in results:
        for corner in corners:
            row = results[variant][corner]
            missing = [name for name in figures if name not in row]
            if missing:
                raise SkewError(f"{variant} {corner}: no {', '.join(missing)}")
            lines.append(f"{variant:<9}{corner:<9}" + "".join(f"{row[name]:>22.4g}" for name in figures))
    return "\n".join(lines) + "\n"


def write_csv(path, results, corners, figures=FIGURES):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["variant", "corner", *figures])
        for variant in results:
            for corner in corners:
                writer.writerow([variant, corner, *(f"{results[variant][corner][name]:.6g}" for name in figures)])


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m montane.skew",
                                     description="transfer figures with every finger 20 nm narrower and wider")
    parser.add_argument("--corners", default=",".join(CORNERS), help="comma-separated corners")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"variants at once, 1 to {MAX_JOBS}")
    args = parser.parse_args(argv)
    corners = tuple(args.corners.split(","))
    try:
        if not all(re.fullmatch(r"\w+", corner) for corner in corners):
            raise SkewError(f"corner names expected, got {args.corners!r}")
        if not 1 <= args.jobs <= MAX_JOBS:
            raise SkewError(f"--jobs must be 1 to {MAX_JOBS}")
        if shutil.which(SIGNOFF) is None:
            raise SkewError(f"{SIGNOFF} not found on PATH")
        configs, narrowest = {}, {}
        for variant, delta in VARIANTS.items():
            configs[variant], narrowest[variant] = prepare(variant, delta, OUT_DIR)
        results = run_each(lambda variant: run_variant(variant, configs[variant], corners),
                           list(VARIANTS), args.jobs)
        table = format_table(results, corners)
        write_csv(ROOT / OUT_DIR / "table.csv", results, corners)
    except (SkewError, OSError) as error:
        print(f"skew: {error}", file=sys.stderr)
        return 1
    print(f"Transfer bench, every MOS finger changed by {FINGER_STEP * 1e9:g} nm\n")
    sys.stdout.write(table)
    print()
    for variant in VARIANTS:
        finger = narrowest[variant] * 1e6
        note = ", below the model's 0.30 um" if narrowest[variant] < MODEL_W_MIN - 1e-12 else ""
        print(f"narrowest finger, {variant}: {finger:.3f} um{note}")
    print(f"\ntable.csv, netlists and logs in {OUT_DIR}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
