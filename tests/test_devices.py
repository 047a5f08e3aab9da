from pathlib import Path

import pytest

from azq import devices

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def netlists():
    files = [*ROOT.glob("analog/*.sp"), *ROOT.glob("benches/*.sp"), *ROOT.glob("benches/*.py"),
             *ROOT.glob("tools/azq/*.py"), *ROOT.glob("model/*.sp"), *ROOT.glob("rtl/tb/*.sp")]
    return [path for path in files if path.name != "devices.py"]


def test_rule_known_answer():
    assert devices.AREA_PER_FIN == pytest.approx(459e-18, rel=1e-9)
    assert devices.PERIMETER_PER_FIN == pytest.approx(61e-9, rel=1e-9)


def test_every_transistor_follows_the_rule():
    count, faults = devices.check(netlists())
    assert count > 400, "the checker found too few transistors to be reading the netlists"
    assert faults == []


def test_faulty_case_is_caught():
    faults = devices.problems((CASES / "devices_faulty.sp").read_text(), "case")
    assert not any(fault.startswith("case:2:") for fault in faults)
    assert sum(fault.startswith("case:3:") for fault in faults) == 4
    assert any(fault.startswith("case:4:") and "21 nm" in fault for fault in faults)
    assert any(fault.startswith("case:5:") and "asej" in fault for fault in faults)
    assert any(fault.startswith("case:6:") and "no asej" in fault for fault in faults)


def test_script_literals_are_read():
    text = 'lines = ["Nn1 m A VSS VSS nmos_lvt l=20n nfin=2", f"Nl{k}p o p vdd vdd pmos_lvt l=20n nfin=1"]\n'
    faults = devices.problems(text, "script", script=True)
    assert len(devices.instances(text, script=True)) == 2
    assert len(faults) == 8


def test_garbled_values_fail():
    with pytest.raises(ValueError):
        devices.number("12q")
    faults = devices.problems("Nx d g s b nmos_lvt l=20n nfin=two\n", "case")
    assert faults == ["case:1: no whole fin count"]
