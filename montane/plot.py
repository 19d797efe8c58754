# ============================================================================
# plot.py   transfer plot of VOUT against temperature
# ============================================================================
"""Usage: python3 -m montane.plot RUN_DIR PNG"""

import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from montane.measure import MeasureError, read_wrdata


def plot_transfer(run_dir, png):
    """Writes VOUT against temperature for both ranges."""
    wide = read_wrdata(f"{run_dir}/transfer_wide.txt", 4)
    high = read_wrdata(f"{run_dir}/transfer_high.txt", 4)

    figure, axis = plt.subplots(figsize=(6.0, 4.0), dpi=100)
    axis.plot(wide[:, 0], wide[:, 1], "o-", markersize=3, label="wide (RANGE = 0)")
    axis.plot(high[:, 0], high[:, 1], "s-", markersize=3, label="high gain (RANGE = 1)")
    axis.axhline(0.30, color="grey", linestyle=":", linewidth=1)
    axis.axhline(1.70, color="grey", linestyle=":", linewidth=1)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("VOUT (V)")
    axis.set_title("montane-therm transfer, core extracted, tt")
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="upper left")
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m montane.plot RUN_DIR PNG", file=sys.stderr)
        return 2
    try:
        plot_transfer(argv[0], argv[1])
    except MeasureError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
