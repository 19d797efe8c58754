# ============================================================================
# spread_breakdown.py   untrimmed spread of each device group alone
# ============================================================================
"""Usage: python3 -m montane.spread_breakdown [--samples N] [--groups a,b] [--jobs N]

For each device group, copies ip/*.spice to build/spread_breakdown/GROUP/
with mm_ok=0 on every MOS instance outside the group, writes a configuration
beside the copies, runs the spread bench on the schematics at tt on the same
seeds and reads
each sample's error_c. The group "all" keeps every mismatch draw. Prints
mean, sigma and mean +- 3 sigma of each group and its share of the variance.
"""

import argparse
import csv
import math
import re
import shutil
import sys
from pathlib import Path

import numpy as np

from montane.skew import (ROOT, CONFIG, IP_DIR, SIGNOFF, SkewError, derived_config, run_each,
                          is_mos_instance, run_sim, split_comment)

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
OUT_DIR  = Path("build") / "spread_breakdown"
BENCH    = "spread"
CORNER   = "tt"
SAMPLES  = 100
MAX_JOBS = 3
FIGURE   = "error_c"

# Group name: (cell, instance-name pattern). Every MOS instance must fall in
# exactly one group, so that the shares add up to the whole.
GROUPS = {
    "n1_n2":    ("ptat_core",   r"XN[12]"),
    "n3_n4":    ("ptat_core",   r"XN[34]"),
    "m1":       ("ptat_core",   r"XM1"),
    "n5":       ("ptat_core",   r"XN5"),
    "switches": ("ptat_core",   r"X[TS][NPD]$"),
    "mirror":   ("mirror_bank", r"X"),
    "buffer":   ("buffer",      r"X"),
    "startup":  ("startup",     r"X"),
    "range":    ("range_ctl",   r"X"),
}
ALL = "all"


# ----------------------------------------------------------------------------
# Netlist edits
# ----------------------------------------------------------------------------
def group_of(cell, name):
    """The one group of instance name in cell."""
    hits = [group for group, (group_cell, pattern) in GROUPS.items()
            if group_cell == cell and re.match(pattern, name, re.IGNORECASE)]
    if len(hits) != 1:
        raise SkewError(f"{cell}.{name}: in {len(hits)} groups, expected 1")
    return hits[0]


def keep_group(text, cell, group):
    """Netlist text with mm_ok=0 on every MOS instance outside group.

    Returns the text and the number of instances that keep their draw.
    """
    lines = text.splitlines(keepends=True)
    out, kept = [], 0
    for line in lines:
        body, comment = split_comment(line)
        tokens = body.split()
        if not is_mos_instance(tokens):
            out.append(line)
            continue
        if any(token.lower().startswith("mm_ok=") for token in tokens):
            raise SkewError(f"{cell}.{tokens[0]}: already sets mm_ok")
        if group == ALL or group_of(cell, tokens[0]) == group:
            kept += 1
            out.append(line)
            continue
        ending = "\n" if line.endswith("\n") else ""
        out.append(body.rstrip() + " mm_ok=0" + (" " + comment.lstrip() if comment else "") + ending)
    return "".join(out), kept


def prepare(group, out_dir, root=ROOT):
    """Copies of ip/*.spice for group and their configuration; returns its path."""
    if group != ALL and group not in GROUPS:
        raise SkewError(f"unknown group {group!r}")
    folder = root / out_dir / group
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    kept = 0
    for source in sorted((root / IP_DIR).glob("*.spice")):
        text, count = keep_group(source.read_text(), source.stem, group)
        (folder / source.name).write_text(text)
        kept += count
    if kept == 0:
        raise SkewError(f"group {group}: no device keeps its mismatch")
    config = folder / "montane_therm.toml"
    config.write_text(derived_config((root / CONFIG).read_text(), f"spread-{group}",
                                     (out_dir / group / "{cell}.spice").as_posix()))
    return config.relative_to(root)


# ----------------------------------------------------------------------------
# Samples
# ----------------------------------------------------------------------------
def sample_errors(run_dir, samples):
    """error_c of samples 1 to N from their run logs, in seed order."""
    errors = []
    for k in range(1, samples + 1):
        log = run_dir / f"{CORNER}_sample_{k}" / "run.log"
        try:
            text = log.read_text(errors="replace")
        except OSError:
            raise SkewError(f"{log}: cannot read") from None
        values = re.findall(rf"^{FIGURE} = (\S+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise SkewError(f"{log}: {len(values)} lines '{FIGURE} = ', expected 1")
        try:
            value = float(values[0])
        except ValueError:
            raise SkewError(f"{log}: not a number: {values[0]!r}") from None
        if not math.isfinite(value):
            raise SkewError(f"{log}: not finite: {values[0]!r}")
        errors.append(value)
    return np.array(errors)


def statistics(errors):
    """mean, sigma (n - 1) and the band mean +- 3 sigma."""
    if len(errors) < 2:
        raise SkewError("at least two samples are needed")
    mean = float(np.mean(errors))
    sigma = float(np.std(errors, ddof=1))
    return {"mean": mean, "sigma": sigma, "low": mean - 3 * sigma, "high": mean + 3 * sigma}


def run_group(group, config, samples):
    log = ROOT / config.parent / f"{BENCH}.log"
    run_sim(config, BENCH, CORNER, log, extra=("--samples", str(samples)))
    name = re.search(r'name\s*=\s*"([^"]+)"', (ROOT / config).read_text()).group(1)
    run_dir = ROOT / "build" / "signoff" / f"{name}.sim.{BENCH}" / "spec" / BENCH
    return statistics(sample_errors(run_dir, samples))


def format_table(results):
    """Rows of each group with its share of the variance of "all"."""
    if ALL not in results:
        raise SkewError("the breakdown needs the group 'all'")
    total = results[ALL]["sigma"] ** 2
    if total <= 0:
        raise SkewError("sigma of 'all' is zero")
    lines = [f"{'group':<10}{'mean C':>9}{'sigma C':>9}{'-3 sigma':>10}{'+3 sigma':>10}{'share':>8}"]
    order = [group for group in results if group != ALL] + [ALL]
    for group in order:
        row = results[group]
        share = 100.0 * row["sigma"] ** 2 / total
        lines.append(f"{group:<10}{row['mean']:>9.3f}{row['sigma']:>9.3f}"
                     f"{row['low']:>10.2f}{row['high']:>10.2f}{share:>7.0f}%")
    groups = [group for group in results if group != ALL]
    if groups:
        rss = math.sqrt(sum(results[group]["sigma"] ** 2 for group in groups))
        lines.append(f"{'rss':<10}{'':>9}{rss:>9.3f}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m montane.spread_breakdown",
                                     description="untrimmed spread of each device group alone")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="mismatch seeds, 1 to N")
    parser.add_argument("--groups", default=",".join([*GROUPS, ALL]), help="comma-separated groups")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"groups at once, 1 to {MAX_JOBS}")
    args = parser.parse_args(argv)
    groups = tuple(args.groups.split(","))
    try:
        if args.samples < 2:
            raise SkewError("--samples must be at least 2")
        if not 1 <= args.jobs <= MAX_JOBS:
            raise SkewError(f"--jobs must be 1 to {MAX_JOBS}")
        if shutil.which(SIGNOFF) is None:
            raise SkewError(f"{SIGNOFF} not found on PATH")
        configs = {group: prepare(group, OUT_DIR) for group in groups}
        results = run_each(lambda group: run_group(group, configs[group], args.samples),
                           list(groups), args.jobs)
        table = format_table(results)
        with open(ROOT / OUT_DIR / "table.csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["group", "mean_c", "sigma_c", "low_c", "high_c"])
            for group, row in results.items():
                writer.writerow([group, *(f"{row[key]:.4f}" for key in ("mean", "sigma", "low", "high"))])
    except (SkewError, OSError) as error:
        print(f"spread_breakdown: {error}", file=sys.stderr)
        return 1
    print(f"Untrimmed error at 27 C, {args.samples} seeds at {CORNER}, mismatch of one group at a time\n")
    sys.stdout.write(table)
    print(f"\ntable.csv, netlists and logs in {OUT_DIR}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
