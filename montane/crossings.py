# ============================================================================
# crossings.py   each block's shortest bench at the corner crossings
# ============================================================================
"""Usage: python3 -m montane.crossings [--schematic]

Runs each block's shortest bench once at the crossings that the
specification's ranges allow and writes build/crossings/crossings.csv and
.txt. Rows that signoff reports as missed or not measured are listed.
"""

import os
import sys

from montane.box import BoxError, cell, corner, run_all, write_config, write_table

FOLDER = "build/crossings"

# Block, bench and the figures shown
BENCHES = [
    ("core, mirror", "transfer",      ["residual_wide_c", "ratio_error_pct", "vout_min_v", "vout_max_v"]),
    ("buffer",       "stability",     ["phase_margin_deg"]),
    ("range_ctl",    "range_open",    ["idd_ua", "error_c"]),
    ("startup",      "power_up_fast", ["settle_us"]),
    ("mirror",       "headroom",      ["margin_v"]),
]

ROWS = ["trim_wide", "slope_ratio", "window_low", "window_high", "buffer_phase_margin", "power_up_fast"]


def crossing_corners():
    corners = []
    for process in ("ss", "ff"):
        for vdd in (3.0, 3.6):
            for temp in (-40, 125):
                corners.append(corner(process, vdd, temp))
    for process, passives in (("ss", "bcs"), ("ff", "wcs")):
        corners += [corner(process, 3.3, temp, passives) for temp in (-40, 27, 125)]
    return corners


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv not in ([], ["--schematic"]):
        print(__doc__.splitlines()[0], file=sys.stderr)
        return 2
    corners = crossing_corners()
    jobs = [(bench, entry["name"]) for entry in corners for _, bench, _ in BENCHES]
    try:
        config = write_config(FOLDER, corners, ROWS, "montane/crossings.py")
        results = dict(zip(jobs, run_all(config, jobs, FOLDER, schematic=argv == ["--schematic"])))
    except BoxError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2

    header = ["corner"] + [f"{bench}.{name}" for _, bench, names in BENCHES for name in names] + ["rows not met"]
    lines, failed = [], False
    for entry in corners:
        line, unmet = [entry["name"]], []
        for _, bench, names in BENCHES:
            runs, rows = results[(bench, entry["name"])]
            figures = runs[0][1]
            line += [cell(figures, name) for name in names]
            unmet += [row for row, status in rows.items() if status != "met"]
            if isinstance(figures, str):
                unmet.append(f"{bench} failed")
        failed = failed or bool(unmet)
        lines.append(line + [" ".join(unmet) or "-"])
    print(write_table(os.path.join(FOLDER, "crossings"), header, lines), end="")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
