# ------------------------------------------------------------------------------
# test_powerup.py -- power-up start-up figure
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from conftest import read_case
from kaza_quad.measure import MeasurementError, NoOscillation, WaveformError
from kaza_quad.powerup import load_powerup, main, measure_powerup


def write_record(path, case, envelope=None):
    record = case["record"]
    shape = case["envelope"]
    rng = np.random.default_rng(record["seed"])
    step = record["step_ns"] * 1e-9
    t = np.arange(0.0, record["stop_us"] * 1e-6, step)
    t[1:-1] += 0.2 * step * rng.uniform(-1, 1, len(t) - 2)
    vsupply = record["vdd"] * np.minimum(t / (record["ramp_us"] * 1e-6), 1.0)
    if envelope is None:
        envelope = shape["amp_ua"] * 1e-6 / (1 + np.exp(-(t - shape["middle_us"] * 1e-6) / (shape["rise_us"] * 1e-6)))
    else:
        envelope = envelope(t)
    phase = 2 * math.pi * record["freq_mhz"] * 1e6 * t
    rows = np.column_stack([t, envelope * np.sin(phase), envelope * np.cos(phase), vsupply])
    np.savetxt(path, rows, header="time iout qout vsupply", comments="")
    return path


def test_known_startup(tmp_path):
    case = read_case("powerup_known.toml")
    figures = measure_powerup(load_powerup(write_record(tmp_path / "powerup.dat", case)))
    assert figures["powerup_ramp_us"] == pytest.approx(case["record"]["ramp_us"], abs=0.05)
    for name, value in case["expect"].items():
        assert figures[name] == pytest.approx(value, abs=case["tolerance"][name])

    # the made-up record has qout a quarter period ahead of iout
    assert figures["powerup_iq_phase_deg"] == pytest.approx(-90.0, abs=0.5)


def test_known_startup_through_main(tmp_path, capsys):
    case = read_case("powerup_known.toml")
    write_record(tmp_path / "powerup.dat", case)
    assert main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["powerup_startup_us"]) == pytest.approx(case["expect"]["powerup_startup_us"], abs=0.1)


def test_growing_record_has_no_figure(tmp_path, capsys):
    # still rising 3 % per 10 us at the end, so the steady check must refuse it
    case = read_case("powerup_known.toml")
    write_record(tmp_path / "powerup.dat", case, envelope=lambda t: 30e-6 * np.exp(t / 330e-6))
    with pytest.raises(NoOscillation):
        measure_powerup(load_powerup(tmp_path / "powerup.dat"))
    assert main([str(tmp_path)]) == 1
    assert "=" not in capsys.readouterr().out


def test_dead_record_has_no_figure(tmp_path):
    case = read_case("powerup_known.toml")
    write_record(tmp_path / "powerup.dat", case, envelope=lambda t: 1e-6 * np.exp(-t / 5e-6))
    with pytest.raises(MeasurementError):
        measure_powerup(load_powerup(tmp_path / "powerup.dat"))


def test_missing_supply_column_fails(tmp_path):
    path = tmp_path / "powerup.dat"
    path.write_text("time iout qout\n" + "\n".join(f"{k * 1e-8} 0 0" for k in range(400)) + "\n")
    with pytest.raises(WaveformError):
        load_powerup(path)
    assert main([str(path)]) == 2
