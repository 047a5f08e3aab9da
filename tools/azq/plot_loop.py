"""Lock transient of the closed loop on transistors: phase error per reference cycle, from the loop
bench's phase_error_ps.txt (written in its run folder).
Usage: python3 tools/azq/plot_loop.py RUN_FOLDER/phase_error_ps.txt doc/img/lock_loop_tt.png [TITLE]"""

import sys

import numpy as np


def read(path):
    """(reference edge times in ns, phase errors in ps); a missing or garbled file raises ValueError."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2:
        raise ValueError(f"{path}: expected two columns and two rows or more")
    return data[:, 0], data[:, 1]


def plot(t_ns, pe_ps, png, title, band_ps=10.0, last=16):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(6.0, 3.4), dpi=100)
    ax.plot(t_ns, pe_ps, "o-", ms=3, lw=0.8)
    ax.axhspan(-band_ps, band_ps, color="0.9", zorder=0, label=f"+-{band_ps:g} ps lock band")
    ax.axvspan(t_ns[-last], t_ns[-1], color="0.8", alpha=0.4, zorder=0, label=f"last {last} cycles, judged")
    ax.axhline(0, color="k", lw=0.5)
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("phase error DIVR - REFCK (ps)")
    ax.set_title(title, fontsize=9)
    ax.legend(fontsize=7, loc="upper right")
    ax.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(png)


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__.strip().split("\n")[-1], file=sys.stderr)
        return 2
    t, pe = read(argv[1])
    plot(t, pe, argv[2], argv[3] if len(argv) == 4 else "Closed loop on transistors (schematic)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
