import importlib.util
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from azq import dsar_cosim as sar, spice, wave  # noqa: E402
from azq import divider as dv  # noqa: E402

HERE = Path(__file__).resolve().parent
COSIM = spice.ROOT / "build" / "logic" / "azorq_cosim_trim.so"

T_REF = 4e-9
REF_FIRST = 2e-9              # REFCK's first rising edge
RESET_END = 9e-9              # two REFCK rising edges with rst_n low
GO_AT = 21e-9                 # the sequencer enters TRIM; the SAR starts on the next REFCK edge
TRIAL = 24 * T_REF            # three CLK periods a trial
TRIALS = 2 * sar.BITS         # phase CK0, both chop states
SETTLE = 2e-9                 # a window for the buffer's duty opens this long after its code is set
WINDOW = 3e-9
WINDOW_EDGES = 9              # rising and falling edges of CK0 read in each window
READ_AFTER = 8e-9             # the logic reads OUT 8 ns after CLK rises
SAMPLE = 0.25e-9              # grid of the slow waveforms that the run writes
STEP = 2e-12
# din, most significant first, and dout, least significant last, of azorq_cosim_trim
DIN = ["d_out", "d_go", "d_clear", "d_rstn", "d_refck"]
DOUT = [f"d_errp{k}" for k in (3, 2, 1, 0)] + ["d_err", "d_done", "d_busy"] \
    + [f"d_t{p}_{k}" for p in (3, 2, 1, 0) for k in (4, 3, 2, 1, 0)] + ["d_chop", "d_sel1", "d_sel0", "d_dclk"]
DRIVEN = {"DCLK": "d_dclk", "SEL0": "d_sel0", "SEL1": "d_sel1", "CHOP": "d_chop",
          **{f"T{k}": f"d_t0_{k}" for k in range(sar.BITS)}}
SLOW = ["v(dclki)", "v(sel0i)", "v(sel1i)", "v(chopi)", "v(dcdout)", "v(xdcd.inp)", "v(xdcd.inn)"] \
    + [f"v(t{k}i)" for k in range(sar.BITS)]


def outputs_bench():
    """benches/outputs.py, whose capture of the transistor ring near 4 GHz the run replays."""
    spec = importlib.util.spec_from_file_location("outputs_bench", HERE / "outputs.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def start_edge():
    return REF_FIRST + np.ceil((GO_AT - REF_FIRST) / T_REF) * T_REF


def trial_times():
    """When each trial's code reaches the buffer, by the SAR's schedule, and when the final code does."""
    return start_edge() + TRIAL * np.arange(TRIALS + 1)


def windows():
    return [(t + SETTLE, t + SETTLE + WINDOW) for t in trial_times()]


def deck(vdd, period, template):
    t_end = windows()[-1][1] + 1e-9
    vh = vdd / 2
    lines = [spice.deck_head("duty-sar: the duty SAR in co-simulation on the obuf and dcd, phase CK0",
                             ["analog/azorq.sp"]).rstrip(),
             dv.OPTIONS,
             "VDDA vdda 0 {vdd}",
             "VDDL vddl 0 {vdd}",
             "* ring node P0 replayed under its buffer's input stage",
             *dv.fourier_source("p0", [(0.0, 1.0, dv.harmonics(template, period), period)]),
             "Rp0 p0_s p0 10",
             "Cwp0 p0 0 {1f*cscale*wire}",
             "* buffer into the spine",
             "Xobuf vdda 0 p0 t0i t1i t2i t3i t4i ck0 obuf",
             "Cwck0 ck0 0 {1f*cscale*wire}",
             "Csck0 ck0 0 {20f*cscale*wire}",
             "* every detector input on CK0, so that no off mux gate leaks from the mux node to a held level",
             "Xdcd vdda 0 ck0 ck0 ck0 ck0 sel0i sel1i chopi dclki dcdout dcd",
             "Cwdcdout dcdout 0 {1f*cscale*wire}",
             "* the logic's input pin on OUT",
             "Nrxp rx dcdout vddl vddl pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n",
             "Nrxn rx dcdout 0 0 nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n",
             "Cwrx rx 0 {0.15f*cscale*wire}",
             "* the duty SAR",
             f"Vrefck refck 0 pulse(0 {vdd:.6g} {REF_FIRST - 10e-12:.6e} 20p 20p {T_REF / 2 - 20e-12:.6e} {T_REF:.6e})",
             f"Vrstn rstn 0 pwl(0 0 {RESET_END:.6e} 0 {RESET_END + 20e-12:.6e} {vdd:.6g})",
             f"Vgo go 0 pwl(0 0 {GO_AT:.6e} 0 {GO_AT + 20e-12:.6e} {vdd:.6g})",
             "aadc [refck rstn go dcdout] [d_refck d_rstn d_go d_out] abridge",
             f".model abridge adc_bridge in_low={vh:.4g} in_high={vh:.4g} rise_delay=1e-12 fall_delay=1e-12",
             "aclear d_clear dlow",
             ".model dlow d_pulldown(load=1e-15)",
             f"asar [{' '.join(DIN)}] [{' '.join(DOUT)}] azsar",
             f'.model azsar d_cosim simulation="{COSIM}" delay=10e-12',
             f"adac [{' '.join(DRIVEN.values())}] [{' '.join(p.lower() for p in DRIVEN)}] dbridge",
             f".model dbridge dac_bridge out_low=0 out_high={vdd:.4g} t_rise=20e-12 t_fall=20e-12",
             "* every logic output through two inverters of ours and 1 fF of wire"]
    for pin in DRIVEN:
        name = pin.lower()
        lines += [f"Xb{name} vddl 0 {name} {name}i azorq_lbuf", f"Cw{name} {name}i 0 {{1f*cscale*wire}}"]
    measures = []
    for k, (t_from, _) in enumerate(windows()):
        for j in range(1, WINDOW_EDGES + 1):
            measures += [f"meas tran w{k}r{j} when v(ck0)={vh:.6g} rise={j} td={t_from:.6e}",
                         f"meas tran w{k}f{j} when v(ck0)={vh:.6g} fall={j} td={t_from:.6e}"]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save v(ck0) " + " ".join(SLOW),
              f"tran {SAMPLE:.3g} {t_end:.6e} 0 {STEP:.3g} uic",
              *measures,
              "linearize " + " ".join(SLOW),
              "wrdata duty_sar.dat " + " ".join(SLOW),
              f"echo {spice.DONE_MARK}", ".endc", ".end"]
    return "\n".join(lines) + "\n", t_end


def window_duties(found):
    duties = []
    for k in range(len(windows())):
        rises = [found[f"w{k}r{j}"] for j in range(1, WINDOW_EDGES + 1)]
        falls = [found[f"w{k}f{j}"] for j in range(1, WINDOW_EDGES + 1)]
        duties.append(sar.duty_from_edges(rises, falls))
    return duties


def main():
    try:
        if not COSIM.is_file():
            raise ValueError(f"{COSIM} is not built: make duty-sar builds it")
        folder = spice.run_dir()
        vdd = float(os.environ["SIGNOFF_VDD"])
        code, period, ring = outputs_bench().capture(folder, vdd)
        print(f"# ring R{code[0]} C{code[1]} F{code[2]} at {1e-9 / period:.3f} GHz, P0 replayed", flush=True)

        text, t_end = deck(vdd, period, ring[0])
        log = spice.run(text, folder, "duty_sar")
        found = spice.measures(log)
        data = wave.read_wrdata(folder / "duty_sar.dat", SLOW)
        (folder / "duty_sar.dat").unlink()
        t = data["time"]
        bits = [data[f"v(t{k}i)"] for k in range(sar.BITS)]
        code_wave = sar.code_at(t, bits, vdd, t)
        chop_wave = (data["v(chopi)"] > vdd / 2).astype(int)
        sel_wave = sar.code_at(t, [data["v(sel0i)"], data["v(sel1i)"]], vdd, t)
        taken = sar.decisions(t, data["v(dclki)"], data["v(dcdout)"], code_wave, chop_wave, vdd,
                              start_edge() + 0.5e-9, READ_AFTER)
        duties = window_duties(found)

        # the run must follow the SAR's schedule, on phase CK0 throughout
        expected = trial_times()
        if len(taken) < TRIALS:
            raise ValueError(f"{len(taken)} decided trials in the run, not {TRIALS}")
        for k, (t_set, _, _, _, _) in enumerate(taken[:TRIALS]):
            if abs(t_set - expected[k]) > 1e-9:
                raise ValueError(f"trial {k} was set at {t_set * 1e9:.2f} ns, not near {expected[k] * 1e9:.2f} ns")
        if np.any(sel_wave[(t >= start_edge()) & (t <= expected[-1] - 1e-9)] != 0):
            raise ValueError("the detector's select left CK0 before its two chop states ended")

        results = []
        for chop in (0, 1):
            mine = taken[chop * sar.BITS:(chop + 1) * sar.BITS]
            if any(c != chop for _, c, _, _, _ in mine):
                raise ValueError(f"the trials of chop {chop} ran in the other chop state")
            levels = [out for _, _, _, _, out in mine]
            trials, result = sar.chop_code([out ^ chop for out in levels])
            if [trial for _, _, trial, _, _ in mine] != trials:
                raise ValueError(f"chop {chop}: the logic set {[x[2] for x in mine]}, the rules give {trials}")
            results.append(result)
            for k, ((t_set, _, trial, edge, out), duty) in enumerate(zip(mine, duties[chop * sar.BITS:])):
                inp = np.interp(edge, t, data["v(xdcd.inp)"])
                inn = np.interp(edge, t, data["v(xdcd.inn)"])
                print(f"# chop {chop} bit {sar.BITS - 1 - k}: T = {trial:2d} from {t_set * 1e9:7.2f} ns, "
                      f"CK0 duty {duty * 100:.3f} %, filter less reference {(inp - inn) * 1e3:+.3f} mV at "
                      f"{edge * 1e9:.2f} ns, OUT {out}, reads {'above' if out ^ chop else 'below'} 50 %")
        final, error = sar.final_code(*results)
        driven = int(sar.code_at(t, bits, vdd, expected[-1] + SETTLE)[0])
        if driven != final:
            raise ValueError(f"the logic drove {driven} after the SAR, the rules give {final}")
        print(f"# CK0: c0 {results[0]}, c1 {results[1]}, code {final}, crossing duty {duties[-1] * 100:.3f} % "
              f"at that code, trim error {int(error)}", flush=True)

        spice.emit("dsar_c0", results[0])
        spice.emit("dsar_c1", results[1])
        spice.emit("dsar_code", final)
        spice.emit("dsar_error", int(error))
        spice.emit("dsar_duty_pct", duties[-1] * 100)
        spice.emit("dsar_duty_err_pct", (duties[-1] - 0.5) * 100)
        spice.emit("dsar_sim_ns", t_end * 1e9)
        spice.report_cpu()
    except (spice.SimError, ValueError, KeyError) as error:
        spice.fail(str(error))


if __name__ == "__main__":
    main()
