import math

import pytest

from tools.azq import mismatch

CELLS = open("tests/cases/mismatch_cells.sp").read()


def device_values(records):
    return {path: value for path, _, value in records}


def test_one_fin_sigma_and_scaling():
    text, names, records = mismatch.mismatched(CELLS, {"xa": "pair"}, seed=3)
    values = device_values(records)
    assert set(values) == {"xa.x1.Np", "xa.x1.Nn", "xa.x2.Np", "xa.x2.Nn"}
    assert values["xa.x1.Nn"] == pytest.approx(0.015 * mismatch.draw(3, "xa.x1.Nn"))
    assert values["xa.x1.Np"] == pytest.approx(0.0075 * mismatch.draw(3, "xa.x1.Np"))
    assert names == {"xa": "pair__xa"}


def test_sigma_of_many_draws_is_one():
    records = [(f"x{i}.N1", 1.0, 0.015 * mismatch.draw(5, f"x{i}.N1")) for i in range(4000)]
    assert mismatch.normalised_sigma(records) == pytest.approx(1.0, abs=0.05)
    halved = [(p, f, v / 2) for p, f, v in records]
    assert mismatch.normalised_sigma(halved) == pytest.approx(0.5, abs=0.03)


def test_same_path_same_offset_in_other_decks():
    _, _, one = mismatch.mismatched(CELLS, {"xa": "pair", "xb": "inv"}, seed=7)
    _, _, two = mismatch.mismatched(CELLS, {"xb": "inv"}, seed=7)
    assert device_values(one)["xb.Np"] == device_values(two)["xb.Np"]
    _, _, other = mismatch.mismatched(CELLS, {"xb": "inv"}, seed=8)
    assert device_values(other)["xb.Np"] != device_values(two)["xb.Np"]


def test_copies_are_separate_and_comments_dropped():
    text, _, records = mismatch.mismatched(CELLS, {"xa": "pair"}, seed=1)
    assert ".subckt pair__xa A Y VDD VSS" in text
    assert "x1 A m VDD VSS inv__xa_x1" in text
    assert "x2 m Y VDD VSS inv__xa_x2" in text
    lines = [l for l in text.splitlines() if "delvtrand=" in l]
    assert len(lines) == 4 and all("$" not in l for l in lines)
    assert all(math.isfinite(v) and v != 0 for _, _, v in records)
    # the original cells stay for other instances
    assert ".subckt inv A Y VDD VSS" in text


def test_garbled_netlists_fail():
    with pytest.raises(mismatch.MismatchError):
        mismatch.mismatched(CELLS, {"xa": "nosuchcell"}, seed=1)
    with pytest.raises(mismatch.MismatchError):
        mismatch.mismatched(CELLS.replace(" nfin=1 ", " "), {"xa": "inv"}, seed=1)
    with pytest.raises(mismatch.MismatchError):
        mismatch.mismatched(CELLS.replace(".ends pair", ""), {"xa": "pair"}, seed=1)
    with pytest.raises(mismatch.MismatchError):
        mismatch.mismatched(CELLS.replace("nfin=4", "nfin=4 delvtrand=0.01"), {"xa": "inv"}, seed=1)
