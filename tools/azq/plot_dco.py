import json
import sys


def _row(table, r):
    """A range's row of a table, keyed by int in memory or by str after JSON."""
    return table[r] if r in table else table[str(r)]


def plot(tables, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(6.0, 3.8), dpi=100)
    codes = list(range(32))
    measured = tables.get("measured", {})
    for r in range(4):
        f0 = [f / 1e9 for f in _row(tables["f0"], r)]
        f127 = [f / 1e9 for f in _row(tables["f127"], r)]
        read = _row(measured, r) if (r in measured or str(r) in measured) else list(codes)
        line, = ax.plot(codes, f0, lw=0.6, ls=":")
        ax.plot(codes, f127, lw=0.6, ls=":", color=line.get_color())
        if read:
            ax.fill_between(read, [f127[c] for c in read], [f0[c] for c in read], alpha=0.45,
                            color=line.get_color(), label=f"R = {r}")
    ax.axhspan(3.0, 4.5, color="0.85", zorder=0, label="3.0-4.5 GHz")
    ax.set_xlabel("coarse code C (band F = 0 to 127 where measured, dotted: line fill)")
    ax.set_ylabel("frequency (GHz)")
    ax.set_title(f"DCO tuning curves, transistors, corner {tables.get('corner', '?')}")
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, ncol=5, loc="upper right")
    fig.tight_layout()
    fig.savefig(png)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 tools/azq/plot_dco.py RUN/dco_tables.json PNG")
    plot(json.load(open(sys.argv[1])), sys.argv[2])
