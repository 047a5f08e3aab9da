import math
from pathlib import Path

import numpy as np
import pytest

from azq import noise

CASES = Path(__file__).resolve().parent / "cases"


def test_sinusoidal_isf_gives_the_textbook_white_phase_noise():
    # Hajimiri and Lee: L = Gamma_rms^2 S / (8 pi^2 qmax^2 f^2), Gamma = cos, so Gamma_rms^2 = 1/2
    qmax, density = 20e-15, 4e-24
    phase = np.arange(64) / 64
    h = {"p0": np.cos(2 * np.pi * phase) / qmax}
    white = {"p0": np.full(64, density)}
    offsets = np.array([1e6, 1e7])
    l_white, l_flicker = noise.ring_phase_noise(h, white, [], offsets)
    expected = 0.5 * density / (8 * math.pi ** 2 * qmax ** 2 * offsets ** 2)
    assert l_white == pytest.approx(expected, rel=1e-9)
    assert np.all(l_flicker == 0)
    assert noise.dbc(l_white[1]) - noise.dbc(l_white[0]) == pytest.approx(-20, abs=1e-9)


def test_flicker_is_upconverted_by_the_isf_mean_alone():
    qmax, coefficient = 20e-15, 1e-17
    phase = np.arange(64) / 64
    odd = np.cos(2 * np.pi * phase) / qmax
    biased = odd + 0.2 / qmax
    white = {"p0": np.full(64, 1e-30)}
    offsets = np.array([1e5])
    _, symmetric = noise.ring_phase_noise({"p0": odd}, white, [(odd, np.full(64, coefficient))], offsets)
    _, lopsided = noise.ring_phase_noise({"p0": biased}, white, [(biased, np.full(64, coefficient))], offsets)
    assert symmetric[0] < 1e-20 * lopsided[0]
    expected = (0.2 / qmax) ** 2 * coefficient / offsets[0] / (2 * math.pi * offsets[0]) ** 2 / 2
    assert lopsided[0] == pytest.approx(expected, rel=1e-9)


def test_flicker_of_one_device_is_coherent_over_the_cycle():
    # a device on only while the ISF is positive does not cancel
    phase = np.arange(64) / 64
    h = np.cos(2 * np.pi * phase)
    on = np.where(h > 0, 1.0, 0.0)
    white = {"p0": np.full(64, 1e-30)}
    _, one = noise.ring_phase_noise({"p0": h}, white, [(h, on)], np.array([1e5]))
    assert one[0] > 0
    _, pair = noise.ring_phase_noise({"p0": h}, white, [(h, on), (h, 1 - on)], np.array([1e5]))
    assert pair[0] == pytest.approx(2 * one[0], rel=1e-6)


def test_ring_with_no_noise_fails():
    with pytest.raises(noise.NoiseError):
        noise.ring_phase_noise({"p0": np.ones(8)}, {"p0": np.zeros(8)}, [], np.array([1e6]))


def test_band_is_ten_kilohertz_to_half_the_reference():
    assert noise.BAND_HZ == (10e3, 125e6)
    f = noise.grid(250e6)
    density = np.full_like(f, 1e-30)
    assert noise.band_rms(f, density) == pytest.approx(math.sqrt(1e-30 * (125e6 - 10e3)), rel=1e-6)
    half = noise.band_rms(f, density, (10e3, 62.5e6))
    assert noise.band_rms(f, density) / half == pytest.approx(math.sqrt(2), rel=1e-3)


def test_band_rms_refuses_a_spectrum_short_of_the_band():
    f = np.logspace(5, 8, 50)
    with pytest.raises(noise.NoiseError):
        noise.band_rms(f, np.ones_like(f) * np.nan)
    with pytest.raises(noise.NoiseError):
        noise.band_rms(np.array([1e9, 2e9]), np.ones(2))


def test_series_band_rms_of_a_tone_and_out_of_band_tone():
    f_ref = 250e6
    n = np.arange(5000)
    tone = 2e-12 * np.sin(2 * np.pi * 10e6 * n / f_ref)
    assert noise.series_band_rms(tone, f_ref) == pytest.approx(2e-12 / math.sqrt(2), rel=1e-3)
    slow = 2e-12 * np.sin(2 * np.pi * 50e3 * n / f_ref)
    assert noise.series_band_rms(slow, f_ref, (1e6, 125e6)) < 0.05e-12
    with pytest.raises(noise.NoiseError):
        noise.series_band_rms(np.array([1e-12, np.nan] * 20), f_ref)
    with pytest.raises(noise.NoiseError):
        noise.series_band_rms(np.zeros(4), f_ref)


def test_kick_response_finds_known_shifts_with_sign():
    period = 250e-12
    kicks = 4e-9 + (np.floor(np.arange(6) * noise.SPACING) + np.array([0.1, 0.3, 0.5, 0.7, 0.9, 0.2])) * period
    shifts = np.array([0.3e-12, -0.2e-12, 0.0, 0.5e-12, -0.4e-12, 0.1e-12])
    sequences = []
    for offset in (0.0, 0.125, 0.5):
        n = np.arange(200)
        edges = 2e-9 + offset * period + n * period
        for t, s in zip(kicks, shifts):
            edges = np.where(edges > t, edges + s, edges)
        sequences.append(edges)
    found, fitted = noise.kick_response(sequences, kicks, period)
    assert found == pytest.approx(shifts, abs=1e-16)
    assert fitted == pytest.approx(period, rel=1e-9)
    phase = noise.kick_phases(kicks, sequences[0], period)
    earlier = np.concatenate([[0.0], np.cumsum(shifts)[:-1]])
    assert phase == pytest.approx(np.array([0.1, 0.3, 0.5, 0.7, 0.9, 0.2]) - earlier / period, abs=1e-9)


def test_kick_response_refuses_missing_edges():
    period = 250e-12
    kicks = 4e-9 + np.arange(3) * noise.SPACING * period
    edges = 2e-9 + np.arange(12) * period
    with pytest.raises(noise.NoiseError):
        noise.kick_response([edges], kicks, period)


def test_fourier_fit_known_coefficients():
    phase = (np.arange(40) * 7 % 40) / 40
    truth = np.zeros(2 * noise.HARMONICS + 1)
    truth[[0, 1, 4]] = [0.1, 1.0, -0.3]
    value = noise.fourier_eval(truth, phase)
    assert noise.fourier_fit(phase, value) == pytest.approx(truth, abs=1e-12)
    with pytest.raises(noise.NoiseError):
        noise.fourier_fit(phase[:5], value[:5])


def test_schedule_kicks_each_phase_both_ways():
    times, charges = noise.kick_schedule(4e-9, 250e-12)
    assert times.size == 2 * noise.PHASES
    assert 20 <= times.size <= 50
    assert np.all(np.diff(times) > (noise.SPACING - 1) * 250e-12)
    assert charges.sum() == pytest.approx(0, abs=1e-30)
    phase = ((times - 4e-9) / 250e-12) % 1
    assert sorted(np.round(phase[::2] * noise.PHASES)) == list(range(noise.PHASES))


def test_device_spectra_known_answer():
    raw = noise.read_raw(CASES / "noise_device_raw.txt")
    devices = noise.device_spectra(raw)
    white, flicker = devices["n.xa.nn1"]
    assert flicker == pytest.approx(16e-24 * 1e6, rel=1e-9)
    assert white == pytest.approx(9e-24 - 1.6e-26, rel=1e-6)


def test_garbled_or_missing_noise_output_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_raw(CASES / "noise_device_garbled_raw.txt")
    with pytest.raises(noise.NoiseError):
        noise.read_raw(tmp_path / "absent.raw")
    text = (CASES / "noise_device_raw.txt").read_text()
    stripped = tmp_path / "no_devices.raw"
    stripped.write_text(text.replace("onoise_n.xa.nn1_1overf", "onoise_other"))
    with pytest.raises(noise.NoiseError):
        noise.device_spectra(noise.read_raw(stripped))
    short = tmp_path / "short.raw"
    short.write_text(text.replace("No. Points: 3", "No. Points: 4"))
    with pytest.raises(noise.NoiseError):
        noise.read_raw(short)


def test_loop_tracks_slowly_and_passes_fast():
    f = noise.grid(250e6)
    k_pd, sigma, error, tracking = noise.close_loop(
        f, 1e-40 / f ** 2, np.full_like(f, 1e-32), 0.5e-12, 250e6, 4e9, 0.4e6, 0.86e6, 0.25)
    assert k_pd == pytest.approx(math.sqrt(2 / math.pi) / sigma)
    assert sigma >= 0.5e-12
    assert error[0] < 1e-3 and tracking[0] == pytest.approx(1, abs=1e-2)
    assert error[-1] > 0.2
    assert np.all(error < 4)


def test_loop_gain_sign_and_scale():
    # at low offsets the integral dominates: G ~ K T/f0 K_F Ki / (j x)^2, a type-2 loop at -180 degrees
    g = noise.loop_gain(np.array([1e3]), 1e12, 250e6, 4e9, 0.4e6, 0.86e6, 0.25)[0]
    x = 2 * math.pi * 1e3 / 250e6
    assert g.real < 0
    assert abs(g) == pytest.approx(1e12 * 4e-9 / 4e9 * 0.86e6 * 0.25 / x ** 2, rel=1e-3)


def test_sigma_delta_density_known_answer():
    f = np.linspace(1, 125e6, 1000)
    density = noise.sigma_delta_density(f, 250e6, 4e9, 0.86e6)
    rms = math.sqrt(np.trapezoid(density, f))
    assert rms == pytest.approx(0.86e6 / 250e6 / 4e9 / math.sqrt(12), rel=1e-4)


def test_edge_density_puts_white_jitter_up_to_half_the_edge_rate():
    f = np.linspace(1, 2e9, 2000)
    rms = math.sqrt(np.trapezoid(noise.edge_density(f, 0.1e-12, 0.0, 4e9), f))
    assert rms == pytest.approx(0.1e-12, rel=1e-4)


def test_budget_refuses_bad_inputs(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    with pytest.raises(noise.NoiseError):
        noise.jitter_budget(tmp_path, tmp_path / "nokit.spice", header, (2, 12, 64), 4e9, np.zeros(100),
                            0.86e6, 0.4e6, 0.25)
    with pytest.raises(noise.NoiseError):
        noise.jitter_budget(tmp_path, header, header, (2, 12, 64), 4e9, np.zeros(100), -0.86e6, 0.4e6, 0.25)
    blank = tmp_path / "blank.spice"
    blank.write_text("* no parameters\n")
    with pytest.raises(noise.NoiseError):
        noise.header_vdd(blank)


def test_device_types_follow_the_hierarchy():
    text = """
.subckt cell A Y VDD VSS
Nup Y A VDD VDD pmos_lvt l=20n nfin=2
Ndn Y A VSS VSS nmos_lvt l=20n nfin=2
Rb Y B {48.57k*rscale}
.ends cell
.subckt pair A Y VDD VSS
X1 A M VDD VSS cell
X2 M Y VDD VSS cell
.ends pair
Xtop a y vdd 0 pair
Nload q y 0 0 nmos_lvt l=20n nfin=1
"""
    found = noise.device_types(text)
    assert found == {"n.xtop.x1.nup": "p", "n.xtop.x1.ndn": "n", "n.xtop.x2.nup": "p", "n.xtop.x2.ndn": "n",
                     "r.xtop.x1.rb": "r", "r.xtop.x2.rb": "r", "nload": "n"}


def test_device_nodes_from_the_weight_ratio():
    plain = {"a": (1e-24, 0.0), "b": (2e-24, 1e-18), "c": (1e-24, 0.0), "far": (0.0, 0.0)}
    weighted = {"a": (9e-24, 0.0), "b": (2e-24, 1e-18), "c": (2.5e-24, 0.0), "far": (0.0, 0.0)}
    nodes, shared = noise.device_nodes(plain, weighted)
    assert nodes == {"a": "p2", "b": "p0", "c": "p1"}
    assert [d for d, _ in shared] == ["c"]
    with pytest.raises(noise.NoiseError):
        noise.device_nodes(plain, {"a": (9e-24, 0.0)})


def _synthetic_parts(pe_amplitude):
    phase = np.arange(noise.BIAS_POINTS) / noise.BIAS_POINTS
    coefficients = np.zeros(2 * noise.HARMONICS + 1)
    coefficients[1] = 1e12
    ring = {"period": 250e-12, "coefficients": coefficients, "bias_phase": phase, "power_w": 2.5e-3,
            "delays": {n: k / 8 for k, n in enumerate(noise.RING)}, "phase": phase, "sensitivity": phase}
    white = {n: np.full(phase.size, 1e-23) for n in noise.RING}
    flicker = {("n", n): np.full(phase.size, 1e-17) for n in noise.RING}
    edge = {"sigma2": (0.1e-12) ** 2, "flicker_t": 1e-30}
    edges = {"reference": dict(edge), "bbpd": dict(edge), "buffers": dict(edge)}
    n = np.arange(2000)
    pe = pe_amplitude * np.sin(2 * np.pi * 10e6 * n / 250e6)
    return ring, white, flicker, edges, pe


def test_budget_sums_its_sources_and_splits_the_model_series():
    ring, white, flicker, edges, pe = _synthetic_parts(1e-12)
    result = noise.combine(ring, white, flicker, edges, pe, 0.86e6, 0.44e6, 0.125, 250e6)
    sources = result["sources"]
    assert result["jitter_ps"] == pytest.approx(math.sqrt(sum(v ** 2 for v in sources.values())))
    deterministic = math.hypot(sources["limit_cycle"], sources["sigma_delta"])
    assert deterministic == pytest.approx(1 / math.sqrt(2), rel=1e-3)
    bigger = noise.combine(*_synthetic_parts(2e-12), 0.86e6, 0.44e6, 0.125, 250e6)
    assert bigger["sources"]["limit_cycle"] > 1.9 * sources["limit_cycle"]
    assert all(v > 0 for v in sources.values())
    with pytest.raises(noise.NoiseError):
        noise.combine(ring, white, flicker, edges, pe[:8], 0.86e6, 0.44e6, 0.125, 250e6)


# edge transient

VDD = 0.7


def _ramps(t, edges, high=False):
    """A node from (mid-crossing time, +1 rising or -1 falling, 0-100 % ramp time), linear ramps."""
    v = np.full_like(t, VDD if high else 0.0)
    for mid, sign, ramp in edges:
        v += sign * VDD * np.clip((t - mid) / ramp + 0.5, 0, 1)
    return v


def _square(t, first_rise, period, ramp, count=24):
    rises = first_rise + np.arange(count) * period
    return _ramps(t, [(r, 1, ramp) for r in rises] + [(r + period / 2, -1, ramp) for r in rises])


# stage: (output node, crossing, ramp); the window runs from 10 % of the swing to the crossing
EDGE_STAGES = [("refin", 1.012e-9, 40e-12), ("xrx.sy", 1.030e-9, 16e-12), ("xrx.sb", 1.041e-9, 10e-12),
               ("refck", 1.060e-9, 24e-12), ("xoba.a1", 3.637e-9, 20e-12), ("xoba.a2", 3.650e-9, 14e-12),
               *[(f"xoba.d{k}", 3.650e-9 + k * 4e-12, 10e-12) for k in range(1, 13)],
               ("xoba.gp", 3.704e-9, 8e-12), ("ck0", 3.716e-9, 26e-12)]


def _edge_waves():
    """The edge transient as measure_edges reads it. Every stage also has an edge of the other sense, so a
    swapped edge reads a time nanoseconds away; the two REFCK edges are decided first by SA, then by SB."""
    t = np.linspace(0, noise.T_EDGES, 22001)
    period = 250e-12
    data = {"time": t}
    for k in range(8):
        data[f"v(p{k})"] = _square(t, 0.125e-9 + (k / 8) * period, period, 30e-12)
    data["v(src)"] = _ramps(t, [(1.0e-9, -1, 30e-12), (3.0e-9, 1, 30e-12)], high=True)
    data["v(refin)"] = _ramps(t, [(1.012e-9, -1, 40e-12), (3.0e-9, 1, 40e-12)], high=True)
    data["v(xrx.sy)"] = _ramps(t, [(1.030e-9, 1, 16e-12), (3.02e-9, -1, 16e-12)])
    data["v(xrx.sb)"] = _ramps(t, [(1.041e-9, -1, 10e-12), (3.03e-9, 1, 10e-12)], high=True)
    data["v(refck)"] = _ramps(t, [(1.060e-9, 1, 24e-12), (3.05e-9, -1, 24e-12), (5.06e-9, 1, 24e-12)])
    # buffer stages follow P0's rise at 3.625 ns, the first after T_EDGES less 8 periods
    data["v(xoba.a1)"] = 0.7 - _square(t, 0.137e-9, period, 20e-12)
    data["v(xoba.a2)"] = _square(t, 0.150e-9, period, 14e-12)
    for k in range(1, 13):
        chain = _square(t, 0.150e-9 + k * 4e-12, period, 10e-12)
        data[f"v(xoba.d{k})"] = 0.7 - chain if k % 2 else chain
    data["v(xoba.gp)"] = 0.7 - _square(t, 0.204e-9, period, 8e-12)
    data["v(ck0)"] = _square(t, 0.216e-9, period, 26e-12)
    # DIVR - DIVRB crosses 10/3 ps after 2 ns at 7/12 VDD, rising at 3 VDD / 40 ps
    data["v(divr)"] = _ramps(t, [(2.0e-9, 1, 40e-12)])
    data["v(divrb)"] = _ramps(t, [(2.005e-9, -1, 20e-12)], high=True)
    data["v(xpd.sa)"] = _ramps(t, [(1.100e-9, -1, 10e-12), (3.0e-9, 1, 10e-12), (5.130e-9, -1, 10e-12)], high=True)
    data["v(xpd.sb)"] = _ramps(t, [(1.115e-9, -1, 10e-12), (3.0e-9, 1, 10e-12), (5.090e-9, -1, 10e-12)], high=True)
    # mid-decision levels: XA 0.8 and XB 0.6 of VDD 20 ps after the first REFCK edge
    data["v(xpd.xa)"] = _ramps(t, [(1.110e-9, -1, 100e-12), (3.0e-9, 1, 20e-12), (5.110e-9, -1, 100e-12)], high=True)
    data["v(xpd.xb)"] = _ramps(t, [(1.085e-9, -1, 50e-12), (3.0e-9, 1, 20e-12), (5.085e-9, -1, 50e-12)], high=True)
    return t, data, period


def test_edge_stages_known_crossing_window_and_slope():
    t, data, period = _edge_waves()
    found = noise.measure_edges(t, data, VDD, period)
    stages = found["stages"]
    names = [s["name"] for s in stages]
    assert names == [s[0] for s in noise.REFERENCE_STAGES + noise.BUFFER_STAGES]
    for stage, (node, crossing, ramp) in zip(stages, EDGE_STAGES):
        assert stage["node"] == node
        assert stage["time"] == pytest.approx(crossing, abs=0.01e-12)
        assert stage["window"] == pytest.approx(0.4 * ramp, rel=1e-3)
        assert stage["slope"] == pytest.approx(VDD / ramp, rel=1e-3)
        assert stage["held"][node] == pytest.approx(VDD / 2, abs=1e-6)
    # the schmitt stage is held where its input has fallen 18 of its 40 ps ramp
    assert stages[1]["held"]["refin"] == pytest.approx(VDD * (0.5 - 18 / 40), abs=1e-6)


def test_edge_detector_known_crossing_slope_and_decision():
    t, data, period = _edge_waves()
    detector = noise.measure_edges(t, data, VDD, period)["detector"]
    assert detector["time"] == pytest.approx(2.0e-9 + 10e-12 / 3, abs=0.01e-12)
    assert detector["level"] == pytest.approx(VDD * 7 / 12, rel=1e-4)
    assert detector["slope"] == pytest.approx(3 * VDD / 40e-12, rel=1e-4)
    # the first of SA and SB to fall, in either order: 40 and 30 ps (not 55 and 70)
    assert detector["decision"] == pytest.approx(35e-12, abs=0.01e-12)
    assert detector["tail"] == pytest.approx(0.7 * VDD, rel=1e-4)


def test_edge_detector_falling_input_and_idle_latch_fail():
    t, data, period = _edge_waves()
    swapped = dict(data, **{"v(divr)": data["v(divrb)"], "v(divrb)": data["v(divr)"]})
    with pytest.raises(noise.NoiseError):
        noise.measure_edges(t, swapped, VDD, period)
    idle = dict(data, **{"v(xpd.sa)": np.full_like(t, VDD), "v(xpd.sb)": np.full_like(t, VDD)})
    with pytest.raises(noise.NoiseError):
        noise.measure_edges(t, idle, VDD, period)
    flat = dict(data, **{"v(xrx.sy)": np.zeros_like(t)})
    with pytest.raises(noise.NoiseError):
        noise.measure_edges(t, flat, VDD, period)


def test_edge_run_missing_garbled_or_short_fails(tmp_path):
    t, data, period = _edge_waves()
    partial = {k: v for k, v in data.items() if k != "v(xpd.sb)"}
    with pytest.raises(noise.NoiseError):
        noise.measure_edges(t, partial, VDD, period)
    with pytest.raises(noise.NoiseError):
        noise.read_edge_run(tmp_path / "absent.dat", VDD, period)
    with pytest.raises(noise.NoiseError):
        noise.read_edge_run(CASES / "noise_edges_garbled.dat", VDD, period)
    names = [f"v({n})" for n in noise.RING + noise.EDGE_NODES]
    whole = tmp_path / "whole.dat"
    columns = np.column_stack([t] + [data[n] for n in names])
    np.savetxt(whole, columns[::4], header=" ".join(["time"] + names), comments="")
    assert noise.read_edge_run(whole, VDD, period)["detector"]["decision"] == pytest.approx(35e-12, abs=0.1e-12)
    short = tmp_path / "short.dat"
    np.savetxt(short, columns[:16000:4], header=" ".join(["time"] + names), comments="")
    with pytest.raises(noise.NoiseError):
        noise.read_edge_run(short, VDD, period)


def test_stage_jitter_known_answer():
    # 1e-24 A^2/Hz over 10 ps against 20 uA: sqrt(0.5e-24 x 1e-11) / 2e-5 = 111.8 fs
    sigma, flicker_t, window = noise.stage_jitter(1e-24, 1e-17, 20e-6, 35e9, 10e-12)
    assert sigma == pytest.approx(math.sqrt(0.5e-35) / 20e-6, rel=1e-9)
    assert flicker_t == pytest.approx(1e-17 * (10e-12 / 20e-6) ** 2, rel=1e-9)
    assert window == 10e-12
    # a 50 ohm source ends the window at R C = 50 x 20 uA / 35 V/ns = 28.6 fs
    _, _, short = noise.stage_jitter(1e-24, 0.0, 20e-6, 35e9, 10e-12, source_ohms=50.0)
    assert short == pytest.approx(50 * 20e-6 / 35e9, rel=1e-9)
    assert noise.stage_jitter(1e-24, 0.0, 20e-6, 35e9, 1e-15, source_ohms=50.0)[2] == 1e-15
    for bad in ((1e-24, 0.0, 0.0, 35e9, 10e-12), (1e-24, 0.0, 20e-6, -35e9, 10e-12),
                (1e-24, 0.0, 20e-6, 35e9, 0.0), (-1e-24, 0.0, 20e-6, 35e9, 10e-12),
                (float("nan"), 0.0, 20e-6, 35e9, 10e-12)):
        with pytest.raises(noise.NoiseError):
            noise.stage_jitter(*bad)


def test_detector_jitter_known_answer():
    # 4e-22 A^2/Hz at 1 mS over 20 ps: sigma_v^2 = 4e-22 / (2 x 1e-6 x 2e-11) = 1e-5 V^2, 3.16 mV at 50 V/ns
    found = noise.detector_jitter(4e-22, 1e-15, 1e-3, 50e9, 20e-12)
    assert found["input_sigma_v"] == pytest.approx(math.sqrt(1e-5), rel=1e-9)
    assert math.sqrt(found["sigma2"]) == pytest.approx(math.sqrt(1e-5) / 50e9, rel=1e-9)
    assert found["flicker_t"] == pytest.approx(1e-15 / 1e-6 / (50e9) ** 2, rel=1e-9)
    for bad in ((4e-22, 0.0, 0.0, 50e9, 20e-12), (4e-22, 0.0, 1e-3, -50e9, 20e-12),
                (4e-22, 0.0, 1e-3, 50e9, 0.0), (4e-22, -1e-15, 1e-3, 50e9, 20e-12)):
        with pytest.raises(noise.NoiseError):
            noise.detector_jitter(*bad)


# kicked ring

ISF_TRUTH = np.zeros(2 * noise.HARMONICS + 1)
ISF_TRUTH[[0, 1, 4]] = [0.2e12, 1.0e12, 0.3e12]      # rad/C: c0, cos, sin of the second harmonic


def _kicked_ring(truth=ISF_TRUTH, current=-2e-3):
    """Eight nodes 45 degrees apart; each kick moves every later edge by -h(phase) q T / 2 pi, its phase
    read from P0's last rise as the kicks land."""
    period, ramp, first = 250e-12, 20e-12, 0.1e-9
    kicks, charges = noise.kick_schedule(noise.T_START, period)
    t_stop = kicks[-1] + noise.SPACING * period
    count = int((t_stop - first) / period) + 4
    rises = {k: first + (np.arange(count) + k / 8) * period for k in range(8)}
    falls = {k: rises[k] + period / 2 for k in range(8)}
    for when, charge in zip(kicks, charges):
        last = rises[0][rises[0] <= when][-1]
        shift = -noise.fourier_eval(truth, np.array([(when - last) / period % 1.0]))[0] * charge * period / (2 * np.pi)
        for k in range(8):
            rises[k] = np.where(rises[k] > when, rises[k] + shift, rises[k])
            falls[k] = np.where(falls[k] > when, falls[k] + shift, falls[k])
    t = np.arange(0, t_stop + 0.2e-9, 0.5e-12)
    ring = {f"p{k}": _ramps(t, [(r, 1, ramp) for r in rises[k]] + [(f, -1, ramp) for f in falls[k]])
            for k in range(8)}
    return t, ring, np.full_like(t, current), kicks, charges, period, t_stop


def test_ring_response_known_isf_delays_bias_and_power():
    t, ring, supply, kicks, charges, period, _ = _kicked_ring()
    found = noise.ring_response(t, ring, supply, kicks, charges, VDD, period * 1.02)
    assert found["period"] == pytest.approx(period, rel=1e-9)
    assert found["coefficients"] == pytest.approx(ISF_TRUTH, abs=1e-4 * ISF_TRUTH[1])
    # a positive charge on P0 at its rising edge moves the ring's edges earlier: positive sensitivity
    assert noise.fourier_eval(found["coefficients"], np.array([0.0]))[0] > 0
    assert found["delays"] == pytest.approx({f"p{k}": k / 8 for k in range(8)}, abs=1e-6)
    assert found["bias"]["p0"] == pytest.approx(VDD * np.array([0.5, 1, 1, 1, 1, 0.5, 0, 0, 0, 0]), abs=1e-6)
    assert found["bias"]["p4"] == pytest.approx(VDD * np.array([0.5, 0, 0, 0, 0, 0.5, 1, 1, 1, 1]), abs=1e-6)
    assert found["power_w"] == pytest.approx(2e-3 * VDD, rel=1e-9)


def test_ring_response_reads_a_negated_isf():
    t, ring, supply, kicks, charges, period, _ = _kicked_ring(-ISF_TRUTH)
    found = noise.ring_response(t, ring, supply, kicks, charges, VDD, period)
    assert found["coefficients"] == pytest.approx(-ISF_TRUTH, abs=1e-4 * ISF_TRUTH[1])


def test_ring_run_missing_garbled_short_or_unpowered_fails(tmp_path):
    t, ring, supply, kicks, charges, period, t_stop = _kicked_ring()
    with pytest.raises(noise.NoiseError):
        noise.ring_response(t, ring, -supply, kicks, charges, VDD, period)
    with pytest.raises(noise.NoiseError):
        noise.ring_response(t, {k: v for k, v in ring.items() if k != "p5"}, supply, kicks, charges, VDD, period)
    with pytest.raises(noise.NoiseError):
        noise.read_ring_run(tmp_path / "absent.dat", kicks, charges, VDD, period, t_stop)
    with pytest.raises(noise.NoiseError):
        noise.read_ring_run(CASES / "noise_edges_garbled.dat", kicks, charges, VDD, period, t_stop)
    names = [f"v({n})" for n in noise.RING] + ["i(Vdco)"]
    short = tmp_path / "short.dat"
    columns = np.column_stack([t] + [ring[n] for n in noise.RING] + [supply])
    np.savetxt(short, columns[: t.size // 2], header=" ".join(["time"] + names), comments="")
    with pytest.raises(noise.NoiseError):
        noise.read_ring_run(short, kicks, charges, VDD, period, t_stop)


def test_reader_loads_replace_every_buffer():
    deck = "Xdco vddd 0 p0 p1 dco\nXoba vdd 0 p0 0 0 0 0 vdd ck0 obuf\nXobb vdd 0 p2 0 0 0 0 vdd ck90 obuf\n"
    out = noise.reader_loads(deck, buffers=2)
    assert "Xoba p0 vdd 0 dco_dummy" in out and "Xobb p2 vdd 0 dco_dummy" in out and "obuf" not in out
    with pytest.raises(noise.NoiseError):
        noise.reader_loads(deck)
    ring = (noise.RING_TEMPLATE).read_text()
    assert noise.reader_loads(ring).count("dco_dummy") == 4
