from pathlib import Path

import pytest

from simulation import SimulationError, read_values, run_ngspice

CASES = Path(__file__).parent / "cases"


def test_inverter_energy_is_cv2(tmp_path):
    text = run_ngspice(CASES / "inverter_energy.sp", tmp_path, timeout=30)
    values = read_values(text, ["energy_per_cycle", "load_capacitance", "supply"])
    # a full cycle takes C V^2 from the driver's supply, so C V^2 / 2 would mean half of it went uncounted
    expected = values["load_capacitance"] * values["supply"] ** 2
    assert values["energy_per_cycle"] == pytest.approx(expected, rel=0.1)


def test_garbled_value_fails():
    with pytest.raises(SimulationError, match="no readable number"):
        read_values("energy_per_cycle    =  2.9207e-1x4\n", ["energy_per_cycle"])


def test_failed_measure_fails():
    with pytest.raises(SimulationError, match="no readable number"):
        read_values("energy_per_cycle = failed\n", ["energy_per_cycle"])


def test_missing_value_fails():
    with pytest.raises(SimulationError, match="no value for energy_per_cycle"):
        read_values("charge_load = -8.5874e-13\ncharge_idle = -7.989e-14\n", ["energy_per_cycle"])


def test_values_are_read():
    text = "charge_load         =   -8.58742e-13 from=  4.00000e-09 to=  6.80000e-08\nsupply = 1.2\n"
    assert read_values(text, ["charge_load", "supply"]) == {"charge_load": -8.58742e-13, "supply": 1.2}


def test_failed_measure_stops_the_run(tmp_path):
    with pytest.raises(SimulationError, match="ngspice reported"):
        run_ngspice(CASES / "failing_measure.sp", tmp_path, timeout=30)


def test_missing_ngspice_stops_the_run(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="not on PATH"):
        run_ngspice(CASES / "inverter_energy.sp", tmp_path)
