import sys
from pathlib import Path

import numpy as np

USAGE = "usage: python3 tools/azq/plot_loop.py LOOP_RUN_FOLDER PNG [TITLE]"


def read(path, columns=2):
    """The columns of a whitespace table with a '#' header; a missing, garbled or one-row file raises
    ValueError."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != columns:
        raise ValueError(f"{path}: expected {columns} columns and two rows or more")
    return tuple(data[:, k] for k in range(columns))


def plot(settle, deck, png, title, lock_ns=None, band_ps=10.0, early=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    t_ns, pe_ps = settle
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.2), dpi=100, height_ratios=(3, 2))
    top.plot(t_ns, pe_ps, ".-", ms=2, lw=0.6, label="DCO late at the start")
    if early is not None:
        top.plot(*early, ".-", ms=2, lw=0.6, label="DCO early, to its lock flag")
    top.axhspan(-band_ps / 2, band_ps / 2, color="0.9", zorder=0, label=f"{band_ps:g} ps peak to peak")
    if lock_ns is not None:
        top.axvline(lock_ns, color="r", lw=0.8, label="lock flag")
    top.axhline(0, color="k", lw=0.5)
    top.set_xlabel("time from the first sampling edge (ns)")
    top.set_ylabel("DIVR - CK at the bbpd (ps)")
    top.set_title(title, fontsize=9)
    top.legend(fontsize=7, loc="upper right")
    top.grid(True, lw=0.3)

    pe, f_ghz, codes, ups = deck
    cycles = np.arange(1, pe.size + 1)
    bottom.plot(cycles, (f_ghz - f_ghz[0]) * 1e3, "o-", ms=3, lw=0.8, label="DCO frequency from cycle 1 (MHz)")
    bottom.plot(cycles, codes - codes[0], "s--", ms=3, lw=0.8, label="F from cycle 1 (LSB)")
    bottom.plot(cycles, pe / 10, "^:", ms=3, lw=0.8, label="phase error / 10 (ps)")
    bottom.step(cycles, ups, where="mid", lw=0.8, label="UP")
    bottom.set_xlabel("reference cycle after the +8 LSB step (transistors)")
    bottom.legend(fontsize=7)
    bottom.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(png)


def main(argv):
    if len(argv) not in (3, 4):
        print(USAGE, file=sys.stderr)
        return 2
    folder = argv[1].rstrip("/")
    settle = read(f"{folder}/settle_pe_ps.txt")
    deck = read(f"{folder}/deck_cycles.txt", 4)
    # the early start is drawn when the run wrote it, and a garbled record of it fails
    early_path = Path(folder) / "settle_early_pe_ps.txt"
    early = read(early_path) if early_path.exists() else None
    lock_ns = None
    try:
        with open(f"{folder}/settle_lock_ns.txt") as stream:
            lock_ns = float(stream.read())
    except OSError:
        pass
    plot(settle, deck, argv[2], argv[3] if len(argv) == 4 else "Run 1: model DCO and divider, transistor refrx and bbpd. Run 2: whole top on transistors",
         lock_ns, early=early)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
