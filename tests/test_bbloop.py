from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from azq import bbloop

CASES = Path(__file__).parent / "cases"


def corner_loop(corner, **changes):
    fit = bbloop.read_fit(CASES / f"bbloop_fit_{corner}.json")
    loop = bbloop.Loop(k_f=fit["k_f"], dfp=fit["dfp"], ki=8, tck2up=fit["tck2up"], t_fine=fit["tfo"])
    return replace(loop, **changes)


# the measured settling traces

@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_model_rings_as_the_settling_run(corner):
    measured = bbloop.read_trace(CASES / f"bbloop_settle_{corner}.txt")
    loop = corner_loop(corner)
    start = bbloop.fit_start(loop, measured)
    run = bbloop.simulate(loop, measured[0], measured.size, start_error=start)

    swing_m, decrement_m = bbloop.ring(measured)
    swing, decrement = bbloop.ring(run.pe)
    assert swing == pytest.approx(swing_m, rel=0.2)
    assert decrement == pytest.approx(decrement_m, rel=0.2)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_model_gives_the_lock_flag_window(corner):
    measured = bbloop.read_trace(CASES / f"bbloop_settle_{corner}.txt")
    loop = corner_loop(corner)
    run = bbloop.simulate(loop, measured[0], measured.size, start_error=bbloop.fit_start(loop, measured))
    # flag at 800.02 ns, 200 reference cycles, in the fifth window
    assert run.lock_cycle == 200


def test_measured_ring_figures():
    swing, decrement = bbloop.ring(bbloop.read_trace(CASES / "bbloop_settle_tt.txt"))
    assert swing == pytest.approx(26.6, abs=0.5)
    assert decrement == pytest.approx(0.75, abs=0.03)


# the chosen gains: Df_P at 0.6 MHz at tt, the other corners in the same ratio

def chosen(corner):
    scale = 0.6e6 / bbloop.read_fit(CASES / "bbloop_fit_tt.json")["dfp"]
    loop = corner_loop(corner)
    return replace(loop, dfp=loop.dfp * scale, ki=3, ki_carry=8, trim_win=48)


# Df_P of the 0.84 LSB proportional cell on the dco bench
MEASURED_DFP = {"tt": 0.596e6, "ss": 0.674e6, "ff": 0.461e6}


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_chosen_gains_settle(corner):
    loop = chosen(corner)
    assert loop.ki * loop.k_f / 64 <= loop.dfp / 16
    for pe0 in (15e-12, -15e-12):
        figures = bbloop.settling(loop, pe0, 320)
        assert figures["lock_cycle"] <= 120
        assert figures["pe_pp_ps"] < 3


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_chosen_gains_hold_a_carry(corner):
    loop = chosen(corner)
    rate = 4e12 * loop.t_ref / loop.k_f
    for true in (120.0, 122.2):
        for direction in ("down", "up"):
            case = bbloop.carry_case(loop, true, direction, rate)
            assert case["carries"] == 1
            assert case["pe_pp_ps"] < 10
            assert case["longest_run"] < bbloop.RUN_LOL
    for true in (118.0, 124.2):
        for direction in ("down", "up"):
            assert bbloop.carry_case(loop, true, direction, rate)["longest_run"] < bbloop.RUN_LOL


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_first_carry_beyond_the_measured_steps_lands_within_10ps(corner):
    loop = replace(chosen(corner), dfp=MEASURED_DFP[corner])
    for true in (118.0, 120.0, 122.2, 124.2):
        for direction in ("down", "up"):
            for mhz in (0.5, 1, 2, 4):
                case = bbloop.carry_case(loop, true, direction, mhz * 1e12 * loop.t_ref / loop.k_f)
                assert case["carries"] == 1
                assert case["pe_pp_ps"] < 10
                assert case["longest_run"] < bbloop.RUN_LOL


# known answers

def test_proportional_bank_alone_ramps_at_the_known_slope():
    # DCO 2 MHz slow against a 1 MHz bank: 1.5 MHz net, 1.5 ps a cycle at 4 ns and M = 16
    loop = bbloop.Loop(k_f=1e6, dfp=1e6, ki=0)
    run = bbloop.simulate(loop, 5e-12, 65, start_error=2.0)
    slope = (run.pe[64] - run.pe[0]) / 64
    assert slope == pytest.approx(1.5e-12, rel=0.01)
    assert np.all(run.up)


def test_proportional_bank_holds_a_small_error():
    loop = bbloop.Loop(k_f=1e6, dfp=1e6, ki=0)
    run = bbloop.simulate(loop, 5e-12, 200, start_error=0.2)
    assert np.ptp(run.pe[-64:]) < 2e-12
    assert not np.all(run.up[-64:])


def test_swapped_bbpd_diverges():
    loop = corner_loop("tt", polarity=-1)
    with pytest.raises(bbloop.LoopError, match="slip"):
        bbloop.simulate(loop, 15e-12, 400)


def test_carry_lands_off_by_the_step_error():
    # stored 121 against a true 118: a carry down lands 3 LSB slow, a carry up 3 LSB fast
    loop = corner_loop("tt", step_true=118.0)
    fine = loop.flo + 7
    run = bbloop.simulate(loop, 0.0, 400, f_start=fine, drift=(0.03, 20, 350))
    n = run.carries[0]
    assert run.code[n] - run.code[n - 1] == pytest.approx(3.0, abs=1.5)
    fine = loop.fhi - 7
    run = bbloop.simulate(loop, 0.0, 400, f_start=fine, drift=(-0.03, 20, 350))
    n = run.carries[0]
    assert run.code[n] - run.code[n - 1] == pytest.approx(-3.0, abs=1.5)


def test_stored_step_follows_the_true_step():
    for true in (118.0, 124.2):
        case = bbloop.carry_case(corner_loop("tt", ki=3, ki_carry=8, trim_win=48), true, "down", 0.01)
        assert case["carries"] == 1
        assert case["step_after"] == pytest.approx(true, abs=1.0)


def test_carry_aid_shortens_the_runs():
    plain = bbloop.carry_case(corner_loop("ss", ki=3, trim_win=0), 124.2, "up", 0.01)
    aided = bbloop.carry_case(corner_loop("ss", ki=3, ki_carry=8, trim_win=48), 124.2, "up", 0.01)
    assert aided["longest_run"] < bbloop.RUN_LOL < plain["longest_run"]
    assert aided["pe_pp_ps"] < plain["pe_pp_ps"] / 1.5


def test_landing_moves_with_the_first_sign_that_has_seen_the_carry():
    # the first update carries with no fraction left, and the aid's Ki is zero, so only the landing
    # trim and the aid's offset move F after the carry
    for f_start, pe0 in ((1, 5e-12), (126, -5e-12)):
        loop = bbloop.Loop(k_f=1e6, dfp=0.3e6, ki=96, ki_carry=0, trim_win=48, step_true=124.0)
        run = bbloop.simulate(loop, pe0, 48, f_start=f_start)
        assert run.carries == [0]
        assert run.fine[1] == run.fine[0]
        step = -1 if run.up[1] else 1
        # trim of 1 LSB and offset of 2 LSB, both with the sign
        assert run.fine[2] - run.fine[1] == 3 * step
        reversal = next(k for k in range(2, 48) if run.up[k] != run.up[1])
        # the offset drops to 1 LSB at the first reversal: 2 + 1 against the old sign
        assert run.fine[reversal + 1] - run.fine[reversal] == -3 * step
        assert all(run.fine[k + 1] == run.fine[k] for k in range(2, reversal))


def test_ki_track_as_the_logic_forms_it():
    assert bbloop.ki_track(144, 3, 144) == 3
    assert bbloop.ki_track(288, 3, 144) == 6
    assert bbloop.ki_track(72, 3, 144) == 2
    assert bbloop.ki_track(16, 3, 144) == 1


def test_schedule_as_the_logic_runs_it():
    gears = bbloop.schedule(144, 32, 12, 6, 24)
    assert sum(g[0] for g in gears) == 104
    assert gears[0] == (32, 576, 72)
    assert gears[-1] == (24, 16, 2)
    assert bbloop.schedule(144, 32, 8, 8, 24)[-1] == (24, 4, 0)


def test_ring_of_a_known_decay():
    n = np.arange(200)
    trace = 15e-12 * 0.6 ** (n / 25) * np.cos(np.pi * n / 25)
    for sign in (1, -1):
        swing, decrement = bbloop.ring(sign * trace)
        assert swing == pytest.approx(25, abs=0.3)
        assert decrement == pytest.approx(0.6, abs=0.05)


def test_zero_crossings_and_runs():
    assert bbloop.zero_crossings([2.0, 1.0, -1.0, -3.0]) == pytest.approx([1.5])
    assert bbloop.zero_crossings([-1.0, 0.0, 0.0, 3.0]) == pytest.approx([1.5])
    assert bbloop.longest_run([True, True, False, False, False, True]) == 3
    assert bbloop.longest_run([False, True, True, True, True, False, False]) == 4


# inputs that must fail

def test_garbled_trace_fails():
    with pytest.raises(bbloop.LoopError, match="expected time"):
        bbloop.read_trace(CASES / "bbloop_settle_garbled.txt")


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(bbloop.LoopError):
        bbloop.read_trace(tmp_path / "absent.txt")
    with pytest.raises(bbloop.LoopError, match="tfo"):
        bbloop.read_fit(CASES / "bbloop_fit_garbled.json")
    short = tmp_path / "short.txt"
    short.write_text("0 1\n4 2\n")
    with pytest.raises(bbloop.LoopError, match="too few"):
        bbloop.read_trace(short)
    uneven = tmp_path / "uneven.txt"
    uneven.write_text("".join(f"{t} 1.0\n" for t in [0, 4, 8, 12, 16, 21, 24, 28, 32, 36, 40]))
    with pytest.raises(bbloop.LoopError, match="period"):
        bbloop.read_trace(uneven)


def test_proportional_steps_must_match_the_fits():
    fits = [str(CASES / f"bbloop_fit_{corner}.json") for corner in ("tt", "ss")]
    with pytest.raises(SystemExit):
        bbloop.main(["--fit", fits[0], "--fit", fits[1], "--dfp", "0.6", "0.7", "0.5", "--ki", "3"])


def test_bad_parameters_fail():
    with pytest.raises(bbloop.LoopError):
        bbloop.Loop(k_f=-1e6, dfp=0.6e6, ki=3)
    with pytest.raises(bbloop.LoopError):
        bbloop.Loop(k_f=0.7e6, dfp=float("nan"), ki=3)
    with pytest.raises(bbloop.LoopError, match="crosses zero"):
        bbloop.ring(np.linspace(15e-12, 1e-12, 50))
    with pytest.raises(bbloop.LoopError):
        bbloop.carry_case(corner_loop("tt"), 121.0, "sideways", 0.01)
