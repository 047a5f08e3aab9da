from pathlib import Path

import numpy as np
import pytest

from azq import duty, wave

CASES = Path(__file__).resolve().parent / "cases"
LINE = [0.55 - 0.0035 * code for code in range(32)]     # 50 % between codes 14 and 15


def test_decide_inverts_with_chop():
    assert duty.decide(0.51, 0.50, 0) == 1 and duty.decide(0.49, 0.50, 0) == 0
    assert duty.decide(0.51, 0.50, 1) == 0 and duty.decide(0.49, 0.50, 1) == 1
    with pytest.raises(ValueError):
        duty.decide(0.51, 0.50, 2)
    with pytest.raises(ValueError):
        duty.decide(float("nan"), 0.50, 0)


def test_sar_known_code():
    assert duty.sar(LINE, 0.50, 0) == 14
    assert duty.sar(LINE, 0.50, 1) == 14
    assert duty.phase_code(LINE, (0.50, 0.50)) == (14, 14, 14, False)
    assert duty.sar(LINE, 0.5449, 0) == 1                # one code above the top


def test_offset_flips_with_chop_and_cancels():
    # threshold 2.1 % above 50 % with CHOP = 0 is 2.1 % below it with CHOP = 1
    assert duty.phase_code(LINE, (0.521, 0.479)) == (14, 8, 20, False)
    assert duty.phase_code(LINE, (0.479, 0.521)) == (14, 20, 8, False)


def test_offset_beyond_the_trim_leaves_a_rail():
    assert duty.phase_code(LINE, (0.57, 0.43)) == (0, 0, 31, True)
    assert duty.phase_code(LINE, (0.52, 0.40)) == (31, 8, 31, True)


def test_sar_refuses_garbled_tables():
    with pytest.raises(ValueError):
        duty.sar(LINE[:31], 0.5, 0)
    with pytest.raises(ValueError):
        duty.sar(LINE[:31] + [float("nan")], 0.5, 0)


def test_narrow_both_chops():
    assert duty.narrow((0.30, 0.40), 0.35, 1, 0) == (0.30, 0.35)
    assert duty.narrow((0.30, 0.40), 0.35, 0, 0) == (0.35, 0.40)
    assert duty.narrow((0.30, 0.40), 0.35, 1, 1) == (0.35, 0.40)
    assert duty.narrow((0.30, 0.40), 0.35, 0, 1) == (0.30, 0.35)
    with pytest.raises(ValueError):
        duty.narrow((0.30, 0.40), 0.45, 1, 0)
    with pytest.raises(ValueError):
        duty.narrow((0.30, 0.40), 0.35, 0.5, 0)


def test_last_period_known():
    # a step up at 0, high to 100 ps, then an exponential fall of 20 ps, every 250 ps
    period, vdd, tau = 250e-12, 0.7, 20e-12
    data = wave.read_wrdata(CASES / "duty_spine.dat", ["v(ck0)"])
    crossing, reading = duty.last_period(data["time"], data["v(ck0)"], vdd, 50e-12, period, 2)
    assert crossing == pytest.approx((99.5e-12 + tau * np.log(2)) / period, abs=2e-4)   # 0.453, not 0.547
    assert reading == pytest.approx((99.5e-12 + tau * (1 - np.exp(-150e-12 / tau))) / period, abs=2e-4)
    assert reading - crossing == pytest.approx(tau * (1 - np.log(2)) / period, abs=2e-4)


def test_last_period_either_edge_first():
    period, vdd = 250e-12, 0.7
    data = wave.read_wrdata(CASES / "duty_spine.dat", ["v(ck0)"])
    first, _ = duty.last_period(data["time"], data["v(ck0)"], vdd, 50e-12, period, 2)
    later, _ = duty.last_period(data["time"], data["v(ck0)"], vdd, 150e-12, period, 1)    # a rise, then a fall
    assert later == pytest.approx(first, abs=1e-4)
    inverted, _ = duty.last_period(data["time"], vdd - data["v(ck0)"], vdd, 50e-12, period, 2)
    assert inverted == pytest.approx(1 - first, abs=1e-4)
    with pytest.raises(ValueError):                                                     # past the record
        duty.last_period(data["time"], data["v(ck0)"], vdd, 550e-12, period, 2)
    with pytest.raises(ValueError):                                                     # two periods
        duty.last_period(data["time"], data["v(ck0)"], vdd, 50e-12, 2 * period, 1)


def test_garbled_waveform_fails():
    with pytest.raises(ValueError):
        wave.read_wrdata(CASES / "duty_spine_garbled.dat", ["v(ck0)"])
    with pytest.raises(ValueError):
        wave.read_wrdata(CASES / "duty_missing.dat", ["v(ck0)"])


def test_compose_and_worst_both_orders():
    offset = [0.01 * (code < 20) for code in range(32)]
    crossing = [[LINE, [d - 0.002 for d in LINE]]]
    reading = [[[d + o for d, o in zip(LINE, offset)], [d + 0.001 for d in LINE]]]
    found = duty.compose(crossing, reading, [(0.50, 0.50)])
    assert duty.compose(np.array(crossing), np.array(reading), [(0.50, 0.50)]) == found
    assert [t["code"] for t in found] == [17, 14]
    assert found[0]["duty"] == pytest.approx(LINE[17]) and found[0]["reading_error"] == pytest.approx(0.01)
    assert found[1]["duty"] == pytest.approx(LINE[14] - 0.002)
    assert found[1]["reading_error"] == pytest.approx(0.003)
    assert duty.worst([0.01, -0.02]) == (1, -0.02)
    assert duty.worst([-0.02, 0.01]) == (0, -0.02)
    with pytest.raises(ValueError):
        duty.worst([])
    with pytest.raises(ValueError):
        duty.worst([0.01, float("nan")])
    with pytest.raises(ValueError):
        duty.compose(crossing, reading, [])


def _gate(lag, high=2.5e3, low=1.8e3, resistance=100e3, vdd=0.7):
    """A square phase of 50 % through a gate of unequal resistance high and low into a first node held
    at the settled mean less lag: the spine, mux and first node over two periods."""
    period = 250e-12
    t = np.linspace(0, 2 * period, 4001)
    spine = np.where((t % period) < period / 2, vdd, 0.0)
    gate = np.where(spine > 0, high, low)
    # mux = spine - gate * (mux - first) / resistance, solved for mux, with first fixed
    mean_mux = None
    for _ in range(50):
        first = (mean_mux if mean_mux is not None else vdd / 2) - lag
        mux = (spine + gate * first / resistance) / (1 + gate / resistance)
        mean_mux = float(np.mean(mux))
    return t, spine, mux, np.full_like(t, first), period


def test_mux_drop_known_and_free_of_lag():
    t, spine, mux, first, period = _gate(0.0)
    settled = duty.mux_drop(t, spine, mux, first, 100e3, 0.0, 2 * period)
    # high: 0.35 V over 102.5 k drops 8.54 mV, low: 0.35 V over 101.8 k rises 6.19 mV
    assert settled == pytest.approx((0.35 * 2.5e3 / 102.5e3 - 0.35 * 1.8e3 / 101.8e3) / 2, rel=0.03)
    t, spine, mux, first, period = _gate(0.02)
    lagging = duty.mux_drop(t, spine, mux, first, 100e3, 0.0, 2 * period)
    assert lagging == pytest.approx(settled, abs=0.02 * abs(settled))
    assert abs(float(np.mean(spine - mux)) - settled) > 0.2 * abs(settled)      # the lag alone moves it
    with pytest.raises(ValueError):
        duty.mux_drop(t, spine, mux[:-1], first, 100e3, 0.0, 2 * period)


def test_through_mux_known():
    ck0 = [0.55, 0.50, 0.45]                         # falling with code, as the trim runs
    drops = [0.0070, 0.0035, 0.0]                    # V
    found = duty.through_mux([[0.52, 0.50]], ck0, drops, 0.7)
    assert found[0][0] == pytest.approx(0.52 - 0.0049 / 0.7)
    assert found[0][1] == pytest.approx(0.50 - 0.005)
    with pytest.raises(ValueError):
        duty.through_mux([0.5], ck0, drops[:2], 0.7)


CELL = """.subckt top A B
X1 a b cmp
.ends top
.subckt cmp IN OUT
NM1 mid IN 0 0 nmos_lvt l=20n nfin=2 delvtrand=1e-3
NM2 OUT mid 0 0 nmos_lvt l=20n nfin=1 delvtrand=2e-3
NM3 x IN 0 0 nmos_lvt l=20n nfin=1 delvtrand=3e-3
R1 IN y 1k
CW_out OUT 0 {0.15f}
CW_x x 0 {0.15f}
.ends cmp
"""


def test_without_nets_keeps_the_rest_and_its_draws():
    text = duty.without_nets(CELL, "cmp", {"out", "x"})
    assert "NM2" not in text and "NM3" not in text and "CW_out" not in text and "CW_x" not in text
    assert "NM1 mid IN 0 0 nmos_lvt l=20n nfin=2 delvtrand=1e-3" in text and "R1 IN y 1k" in text
    assert text.startswith(".subckt top A B") and text.rstrip().endswith(".ends cmp")


def test_without_nets_refuses_a_gate_left_on_a_net():
    with pytest.raises(ValueError):
        duty.without_nets(CELL, "cmp", {"mid"})
