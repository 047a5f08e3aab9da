import numpy as np
import pytest

from azq import dsar_cosim as sar

VDD = 0.7


def test_chop_code_known_answer():
    trials, code = sar.chop_code([1, 0, 1, 1, 0])
    assert trials == [16, 24, 20, 22, 23]
    assert code == 22
    assert sar.chop_code([0, 0, 0, 0, 0]) == ([16, 8, 4, 2, 1], 0)
    assert sar.chop_code([1, 1, 1, 1, 1])[1] == 31


def test_chop_code_refuses_garbled_decisions():
    with pytest.raises(ValueError):
        sar.chop_code([1, 0, 1, 1])
    with pytest.raises(ValueError):
        sar.chop_code([1, 0, 2, 1, 0])


def test_final_code_rounds_the_mean_and_flags_rails():
    assert sar.final_code(10, 20) == (15, False)
    assert sar.final_code(10, 21) == (16, False)
    assert sar.final_code(21, 10) == (16, False)
    assert sar.final_code(0, 20) == (0, True)
    assert sar.final_code(20, 0) == (0, True)
    assert sar.final_code(12, 31) == (31, True)
    assert sar.final_code(31, 0) == (31, True)
    assert sar.final_code(0, 31) == (0, True)
    with pytest.raises(ValueError):
        sar.final_code(32, 1)


def test_duty_from_edges_known_answer_and_swapped_edges():
    rises = [0.0, 250e-12, 500e-12]
    falls = [120e-12, 370e-12]
    assert sar.duty_from_edges(rises, falls) == pytest.approx(0.48)
    assert sar.duty_from_edges(falls + [620e-12], [250e-12, 500e-12]) == pytest.approx(0.52)
    with pytest.raises(ValueError):
        sar.duty_from_edges(rises, [120e-12])
    with pytest.raises(ValueError):
        sar.duty_from_edges([0.0], falls)


def test_code_at_reads_least_significant_first():
    t = np.array([0.0, 1e-9, 2e-9])
    bits = [np.full(3, VDD), np.zeros(3), np.zeros(3), np.full(3, VDD), np.zeros(3)]
    assert sar.code_at(t, bits, VDD, 1e-9)[0] == 9
    assert sar.code_at(t, bits[::-1], VDD, 1e-9)[0] == 18
    with pytest.raises(ValueError):
        sar.code_at(t, bits, VDD, 3e-9)


def run_of_trials(codes, outs, t_set, read_after=8e-9):
    """A sampled run: CLK rising every 32 ns from 16 ns, each code from its time set, OUT set 1 ns after
    each CLK edge to the level given for the trial that edge belongs to."""
    t = np.arange(0, 400e-9, 0.25e-9)
    clk = np.where(((t - 16e-9) % 32e-9 < 16e-9) & (t >= 16e-9), VDD, 0.0)
    code = np.zeros(t.size, int)
    for when, value in zip(t_set, codes):
        code[t >= when] = value
    out = np.zeros(t.size)
    edges = 16e-9 + 32e-9 * np.arange(12)
    for edge in edges:
        k = np.nonzero(np.asarray(t_set) <= edge)[0][-1]
        out[t >= edge + 1e-9] = VDD * outs[k]
    return t, clk, out, code


def test_decisions_take_the_third_edge():
    t_set = [0.0, 96e-9, 192e-9]
    t, clk, out, code = run_of_trials([16, 24, 20], [1, 0, 1], t_set)
    found = sar.decisions(t, clk, out, code, np.zeros(t.size, int), VDD, 0.5e-9, 8e-9)
    assert [x[2] for x in found] == [16, 24, 20]
    assert [x[4] for x in found] == [1, 0, 1]
    assert found[0][3] == pytest.approx(80e-9, abs=0.3e-9)
    assert found[1][3] == pytest.approx(176e-9, abs=0.3e-9)


def test_decisions_refuse_a_trial_cut_short():
    t, clk, out, code = run_of_trials([16, 24, 20], [1, 0, 1], [0.0, 64e-9, 192e-9])
    with pytest.raises(ValueError):
        sar.decisions(t, clk, out, code, np.zeros(t.size, int), VDD, 0.5e-9, 8e-9)


def test_changes_leave_out_a_glitch_between_codes():
    t = np.arange(0, 10e-9, 0.25e-9)
    levels = np.full(t.size, 16)
    levels[t >= 5e-9] = 24
    levels[(t >= 5e-9) & (t < 5.25e-9)] = 8
    when, values = sar.changes(t, levels, 1e-9)
    assert list(values) == [16, 24]
    assert when[1] == pytest.approx(5.25e-9)
