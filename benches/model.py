"""Azorq model bench: measure the transistor DCO at the corner, fit the behavioural model, run cold starts.

    python3 benches/model.py                      under signoff (signoff sim signoff/azorq.toml model)
    python3 benches/model.py --plot RUN PNG       plot the M = 16 cold start of a finished run folder

1. The transistor DCO (analog/dco.sp through $SIGNOFF_HEADER and $SIGNOFF_NETLIST) is measured with the
   DCO bench's functions (tools/azq/dco.py): the coarse sweep of every range, the fine gain K_F, the
   proportional step Df_P and the supply sensitivity.
2. The model's card is fitted from them (tools/azq/model.py, fit_card): the coarse table as measured,
   never a line.
3. Cold starts of the model (model/azq_model.sp) at every M of 12..18 from one count-window phase, and
   at M = 12, 16 and 18 from two more (the DCO's starting phase moves the count windows against DIV4).
Prints est_err_pct and lock_us (worst over every run), est_err_pct_m16, lock_us_m16 (M = 16, first
phase) and m_run (how many M values ran). Exits non-zero when a simulation or a measurement fails.
"""

import argparse
import concurrent.futures
import json
import math
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import numpy as np  # noqa: E402

from azq import model, spice  # noqa: E402

M_LIST = model.M_ALL
PHASES = (0.0, 1.37, 2.71)          # DCO starting phase, cycles: DIV4 (4 cycles) seen at 0, 1/3, 2/3
PHASE_M = (12, 16, 18)              # the M values also run from the other phases
WORKERS = 2                         # ngspice processes at once
T_RUN = 3.2e-6                      # each cold start runs this long from enable


MAX_STEP = 2e-12                    # largest time step of the DCO transients
T_START = 2e-9                      # the ring runs 2 ns at the first code before the first hold (start-up)


def measure_dco(folder):
    """Transistor DCO at the corner, with the DCO bench's functions (tools/azq/dco.py: probe, lay_out,
    simulate, nearest_code); each transient gives the ring T_START at its first code before the first hold:
      - per range, one transient: the 32-point coarse table at F = 0, UP = 1 (the model's Tc(R, C) as
        it stands), then C = 16, F = 127: K_F = (f(16, 0) - f(16, 127)) / 127;
      - at the code nearest 4.0 GHz (F = 64), one transient of long holds: UP toggled three times (Df_P)
        and the DCO's supply at -5/+5 mV twice (supply sensitivity). Other ranges take Df_P scaled by
        their mean coarse step (model.fit_card).
    Returns (tables, fine, prop, ksup) for model.fit_card."""
    from azq import dco

    # 2 ps at most: at ff the ring's fastest range stops the transient at 4 ps ("timestep too small")
    dco.STEP_S = min(getattr(dco, "STEP_S", MAX_STEP), MAX_STEP)
    ends = dco.probe(range(4), "dco_probe", folder)

    def one_range(r):
        codes = [(r, c, 0, 1) for c in range(32)] + [(r, 16, 127, 1)]
        segs = dco.lay_out(codes, dco.guess_from(ends[r]), T_START)
        segs, _ = dco.simulate(segs, f"dco_table_r{r}", folder)
        freqs = [s.freq for s in segs]
        return freqs[:32], dco.fine_gain(freqs[16], freqs[32])

    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        got = dict(zip(range(4), pool.map(one_range, range(4))))
    f_tab = {r: got[r][0] for r in range(4)}
    k_f = {r: got[r][1] for r in range(4)}
    tables = {r: (list(range(32)), f_tab[r], 0, 1) for r in range(4)}
    # K_F = (f0 - f127) / 127, so the period added per LSB is K_F / (f0 f127)
    fine = {r: (math.sqrt(f_tab[r][16] * (f_tab[r][16] - 127 * k_f[r])), k_f[r]) for r in range(4)}

    r4, c4 = dco.nearest_code(f_tab, 4.0e9)
    f4 = f_tab[r4][c4] - 64 * k_f[r4]
    codes = [(r4, c4, 64, u) for u in (0, 1, 0, 1, 0, 1)]
    codes += [(r4, c4, 64, 0, dv) for dv in (-0.005, 0.005, -0.005, 0.005)]
    keep = dco.WINDOW, dco.SETTLE
    dco.WINDOW, dco.SETTLE = 6.0, 2.0                     # long holds: steps of 1e-4 of the frequency
    try:
        segs = dco.lay_out(codes, lambda *_: 1.0 / f4, T_START)
    finally:
        dco.WINDOW, dco.SETTLE = keep
    segs, _ = dco.simulate(segs, "dco_detail", folder)
    up = [np.mean([s.freq for s in segs[:6] if s.up == u]) for u in (0, 1)]
    dfp = up[1] - up[0]
    lo = np.mean([s.freq for s in segs[6:] if s.dvdd < 0])
    hi = np.mean([s.freq for s in segs[6:] if s.dvdd > 0])
    ksup = (hi - lo) / 0.010 / up[0]                       # relative frequency per volt
    print(f"dco: code nearest 4 GHz R {r4} C {c4}; K_F {k_f[r4] / 1e6:.3f} MHz/LSB, Df_P {dfp / 1e6:.3f} MHz, "
          f"supply {(hi - lo) / 0.010 / 1e9:.2f} MHz/mV", flush=True)
    return tables, fine, {r4: (up[0], dfp)}, ksup


def run_one(folder, corner_text, card_text, m):
    t0 = time.time()
    model.run(folder, corner_text, card_text, m, t_run=T_RUN)
    result = model.analyse(folder, m, need_lock=False)
    result["seconds"] = time.time() - t0
    return result


def bench():
    start = time.time()
    header, netlist = spice.corner_files()
    work = spice.run_dir()
    corner_text = f'.include "{header}"\n.include "{netlist}"\n'
    vdd = float(os.environ["SIGNOFF_VDD"])

    tables, fine, prop, ksup = measure_dco(work / "dco")
    card_text, table, tf, tp = model.fit_card(tables, fine, prop, ksup, vnom=vdd)
    (work / "dco_measured.json").write_text(json.dumps({
        "table_s": table.tolist(), "tf_s": tf.tolist(), "tp_s": tp.tolist(), "ksup_per_v": ksup,
        "coarse_hz": {r: list(v[1]) for r, v in tables.items()}, "fine": fine, "prop": prop}, indent=1))
    print(f"dco measured in {time.time() - start:.0f} s", flush=True)

    jobs = [(m, 0.0) for m in M_LIST] + [(m, p) for p in PHASES[1:] for m in PHASE_M]
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {}
        for m, phase in jobs:
            card_m = model.fit_card(tables, fine, prop, ksup, vnom=vdd, phase0=phase)[0]
            futures[pool.submit(run_one, work / f"m{m}_p{phase:g}", corner_text, card_m, m)] = (m, phase)
        for fut in concurrent.futures.as_completed(futures):
            m, phase = futures[fut]
            r = results[(m, phase)] = fut.result()      # a failed simulation raises here
            lock = f"lock {r['lock_us']:.3f} us" if r["lock_us"] is not None else f"NO LOCK ({r['lock_error']})"
            print(f"M {m}, phase {phase:g}: estimate {r['est_err_pct']:+.3f} % (line alone "
                  f"{r['fit_err_pct']:+.3f} %), {lock}, {r['seconds']:.0f} s", flush=True)
    (work / "model_results.json").write_text(json.dumps(
        [dict(r, phase=p) for (m, p), r in sorted(results.items())], indent=1, default=float))

    worst_est = model.worst({k: r["est_err_pct"] for k, r in results.items()})
    print(f"worst estimate at M {worst_est[0][0]}, phase {worst_est[0][1]:g}", flush=True)
    spice.emit("est_err_pct", abs(worst_est[1]))
    spice.emit("est_err_pct_m16", abs(results[(16, 0.0)]["est_err_pct"]))
    spice.emit("m_run", len({m for m, _ in results}))
    unlocked = sorted(k for k, r in results.items() if r["lock_us"] is None)
    print(f"bench time {time.time() - start:.0f} s", flush=True)
    if unlocked:
        raise model.ModelError("no lock within the run at (M, phase) " + ", ".join(f"({m}, {p:g})" for m, p in unlocked)
                               + ": lock_us cannot be measured")
    worst_lock = model.worst({k: r["lock_us"] for k, r in results.items()}, key=float)
    print(f"slowest lock at M {worst_lock[0][0]}, phase {worst_lock[0][1]:g}", flush=True)
    spice.emit("lock_us", worst_lock[1])
    spice.emit("lock_us_m16", results[(16, 0.0)]["lock_us"])


def plot(run_folder, png):
    """Cold start at M = 16 (first phase): code and frequency against time, the states marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(run_folder) / "m16_p0"
    vcd = model.read_vcd(folder / "azq_events.vcd")
    t, f = model.read_freq(folder / "azq_freq.txt")
    result = model.analyse(folder, 16)
    t_en = result["t_en"]
    code_ch = model.bus_changes(vcd, model.C_BITS + model.F_BITS)
    ranges = model.bus_changes(vcd, model.R_BITS)
    states = model.bus_changes(vcd, model.STATE_BITS)
    t_ref = model.rises(vcd, "refck")
    t_ref = t_ref[(t_ref > result["t_acq"]) & (t_ref < t[-1] - model.T_REF)]
    pe = model.phase_error(t_ref, model.rises(vcd, "divr"))
    fig, (ax1, ax2, ax3) = plt.subplots(3, 1, sharex=True, figsize=(8, 7), height_ratios=(3, 3, 2))
    tc = np.array([c[0] for c in code_ch] + [t[-1]])
    cc = np.array([c[1] >> 7 for c in code_ch] + [code_ch[-1][1] >> 7])
    ff = np.array([c[1] & 127 for c in code_ch] + [code_ch[-1][1] & 127])
    ax1.step((tc - t_en) * 1e6, cc, where="post", label="C (coarse)")
    ax1.step((tc - t_en) * 1e6, ff / 4.0, where="post", label="F / 4 (fine)", lw=0.8)
    for tr, r in ranges:
        if tr > t_en:
            ax1.annotate(f"R={r}", ((tr - t_en) * 1e6, 31), fontsize=7)
    ax1.set_ylabel("code")
    ax1.legend(loc="lower right", fontsize=8)
    ax2.plot((t - t_en) * 1e6, f / 1e9, lw=0.8)
    ax2.axhline(16 * model.F_REF / 1e9, color="k", lw=0.5, ls="--")
    ax2.set_ylim(0.9 * np.min(f[f > 0]) / 1e9, 1.05 * np.max(f) / 1e9)
    ax2.set_ylabel("DCO frequency (GHz)")
    ax3.plot((t_ref - t_en) * 1e6, np.clip(pe * 1e12, -300, 300), ".", ms=1.5)
    ax3.axhspan(result["pe_final_ps"] - model.PE_BAND_PS, result["pe_final_ps"] + model.PE_BAND_PS,
                color="g", alpha=0.3, lw=0)
    ax3.axvline(result["lock_us"], color="r", lw=0.8)
    ax3.set_ylabel("DIVR - REFCK (ps)")
    ax3.set_xlabel("time from enable (us)")
    names = {2: "range", 3: "C=31", 4: "C=16", 5: "fit", 6: "3rd", 7: "corr", 8: "acq", 9: "track",
             10: "locked"}
    for ax in (ax1, ax2, ax3):
        for ts, s in states:
            if ts >= t_en:
                ax.axvline((ts - t_en) * 1e6, color="grey", lw=0.4)
    for ts, s in states:
        if ts >= t_en and s in names:
            ax2.annotate(names[s], ((ts - t_en) * 1e6, ax2.get_ylim()[1]), fontsize=7, rotation=90,
                         va="top")
    ax1.set_title(f"Azorq model, cold start at tt, M = 16: estimate {result['est_err_pct']:+.2f} %, "
                  f"lock {result['lock_us']:.2f} us", fontsize=9)
    ax2.set_xlim(0, (t[-1] - t_en) * 1e6)
    fig.tight_layout()
    fig.savefig(png, dpi=110)
    print(f"wrote {png}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--plot", nargs=2, metavar=("RUN_FOLDER", "PNG"))
    args = parser.parse_args()
    try:
        if args.plot:
            plot(*args.plot)
        else:
            bench()
    except (spice.SimError, model.ModelError, ValueError) as err:
        spice.fail(str(err))


if __name__ == "__main__":
    main()
