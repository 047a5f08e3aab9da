"""DCO bench: tuning curves per range on transistors at the corner.

Run under signoff: `signoff sim signoff/azorq.toml dco --corner tt`. Three transients, each stepping
held codes with PWL sources (through two inverters of ours) and reading each code's period after a
settling time (tools/azq/dco.py):
  1. probe: every range at its slowest (C=31, F=127, UP=0) and fastest (C=0, F=0, UP=1) code;
  2. table: every range, C = 0..31 at F = 0 and F = 127 (UP = 0): the band edges of every coarse code;
  3. detail at the code nearest 4.0 GHz (F = 64): UP toggled three times (proportional step), the
     DCO's own supply at -5/+5 mV twice (supply sensitivity), its supply current (power).
Prints fmin_ghz, fmax_ghz, overlap_min_pct, range_overlap_min_pct, kf_mhz_per_lsb, dfp_mhz,
ksup_mhz_per_mv, power_mw, the code nearest 4 GHz and per-range figures; writes dco_tables.json in
$SIGNOFF_DIR. Option --plot PNG also draws the tuning curves (tools/azq/plot_dco.py).
"""

import json
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from azq import dco, spice  # noqa: E402

TARGET = 4.0e9
STEP_FF = 2e-12   # at the fast corner a 4 ps largest step stopped the table run ("Timestep too small" in the
                  # bench's EN driver at 111 ns); 2 ps runs through, as in the model bench


def main():
    folder = spice.run_dir()
    if os.environ.get("SIGNOFF_PROCESS") == "ff":
        dco.STEP_S = min(dco.STEP_S, STEP_FF)
    ends = dco.probe(range(4), "dco_probe", folder)
    fmin, fmax = ends[0][0], ends[3][1]

    codes = [(r, c, f, 0) for r in range(4) for c in range(32) for f in (0, 127)]
    guesses = {r: dco.guess_from(ends[r]) for r in range(4)}
    table = dco.lay_out(codes, lambda r, c, f: guesses[r](r, c, f), 0.4e-9)
    table, _ = dco.simulate(table, "dco_table", folder)
    tab = {(s.r, s.c, s.f): s.freq for s in table}
    f0 = {r: [tab[r, c, 0] for c in range(32)] for r in range(4)}
    f127 = {r: [tab[r, c, 127] for c in range(32)] for r in range(4)}
    fmid = {r: [(a + b) / 2 for a, b in zip(f0[r], f127[r])] for r in range(4)}
    overlaps = {r: dco.band_overlaps(f0[r], f127[r]) for r in range(4)}
    overlap_min = dco.worst([min(v) for v in overlaps.values()], "min")
    spans = {r: (min(f127[r][31], ends[r][0]), max(f0[r][0], ends[r][1])) for r in range(4)}
    range_overlap = dco.worst([dco.range_overlap_pct(spans[r], spans[r + 1]) for r in range(3)], "min")

    r4, c4 = dco.nearest_code(fmid, TARGET)
    kf = dco.fine_gain(f0[r4][c4], f127[r4][c4])
    near = [(r, c) for r in range(4) for c in range(32) if abs(fmid[r][c] - TARGET) < 0.1 * TARGET]
    kf_worst = dco.worst([dco.fine_gain(f0[r][c], f127[r][c]) for r, c in near], "max")
    cn = c4 if c4 < 31 else 30
    ratio = dco.fine_to_coarse(f0[r4][cn], f127[r4][cn], fmid[r4][cn], fmid[r4][cn + 1])

    t4 = 1.0 / fmid[r4][c4]
    detail = [(r4, c4, 64, u) for u in (0, 1, 0, 1, 0, 1)]
    detail += [(r4, c4, 64, 0, dv) for dv in (-0.005, 0.005, -0.005, 0.005)]
    dco.WINDOW, dco.SETTLE = 6.0, 2.0
    dsegs = dco.lay_out(detail, lambda r, c, f: t4, 0.4e-9)
    dsegs, power = dco.simulate(dsegs, "dco_detail", folder)
    up0 = [s.freq for s in dsegs[:6] if s.up == 0]
    up1 = [s.freq for s in dsegs[:6] if s.up == 1]
    dfp = sum(up1) / len(up1) - sum(up0) / len(up0)
    lo = [s.freq for s in dsegs[6:] if s.dvdd < 0]
    hi = [s.freq for s in dsegs[6:] if s.dvdd > 0]
    ksup = (sum(hi) / len(hi) - sum(lo) / len(lo)) / 0.010          # Hz per V
    f4 = sum(up0) / len(up0)
    p4 = sum(p for s, p in zip(dsegs[:6], power[:6]) if s.up == 0) / 3

    spice.emit("fmin_ghz", fmin / 1e9)
    spice.emit("fmax_ghz", fmax / 1e9)
    spice.emit("overlap_min_pct", overlap_min)
    spice.emit("range_overlap_min_pct", range_overlap)
    spice.emit("kf_mhz_per_lsb", kf / 1e6)
    spice.emit("kf_worst_mhz_per_lsb", kf_worst / 1e6)
    spice.emit("dfp_mhz", dfp / 1e6)
    spice.emit("ksup_mhz_per_mv", ksup / 1e9)
    spice.emit("power_mw", p4 * 1e3)
    spice.emit("code4g_r", r4)
    spice.emit("code4g_c", c4)
    spice.emit("code4g_f", 64)
    spice.emit("f_code4g_ghz", f4 / 1e9)
    spice.emit("fine_to_coarse", ratio)
    for r in range(4):
        spice.emit(f"r{r}_fmin_ghz", spans[r][0] / 1e9)
        spice.emit(f"r{r}_fmax_ghz", spans[r][1] / 1e9)
        spice.emit(f"r{r}_overlap_min_pct", min(overlaps[r]))
        spice.emit(f"r{r}_line_residual_pct", dco.linear_period_residual(fmid[r]))
    out = {"corner": spice.corner_name(), "f0": f0, "f127": f127, "ends": ends,
           "code4g": [r4, c4, 64], "f4": f4, "kf": kf, "dfp": dfp, "ksup_hz_per_v": ksup, "power_w": p4,
           "fine_to_coarse": ratio}
    (folder / "dco_tables.json").write_text(json.dumps(out, indent=1))
    if "--plot" in sys.argv:
        from azq import plot_dco
        plot_dco.plot(out, sys.argv[sys.argv.index("--plot") + 1])


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, ValueError, KeyError) as err:
        spice.fail(str(err))
