# Settling time tests

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure import settle

ROOT = Path(__file__).resolve().parents[1]
ON = 12e-3
TAU = 200e-9
EVENT = 100e-9
TIME = np.arange(0, 3.1e-6 + 0.5e-9, 1e-9)


def step(start=0.0):
    """Supply current with ngspice's sign, a first-order move from start to ON at the event."""
    moving = np.where(TIME < EVENT, start, ON + (start - ON) * np.exp(-(TIME - EVENT) / TAU))
    return -moving


def write_run(path, current, name="i_supply"):
    np.savetxt(path, np.column_stack([TIME, current]), fmt="%.12e",
               header=f"time {name}", comments="")
    return str(path)


def figures(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines())}


def test_final_value_averages_the_last_two_percent():
    current = np.where(TIME < 3.1e-6 * 0.98 - 0.5e-9, 0.0, -ON)

    assert settle.final_value(TIME, current) == pytest.approx(ON, rel=1e-12)
    assert settle.final_value([0.0, 1.0], [5.0, -7.0]) == 7.0


def test_rise_settles_in_ln_50_tau():
    expected = math.log(50) * TAU * 1e9

    assert settle.settling_ns(TIME, step(), EVENT, ON) == pytest.approx(expected, abs=0.05)


def test_fall_from_an_overshoot_crosses_the_upper_edge():
    # Start 2 ON above the final value, which enters the band at 2 exp(-t / tau) = 0.02
    expected = math.log(100) * TAU * 1e9

    result = settle.settling_ns(TIME, step(start=3 * ON), EVENT, ON)
    assert result == pytest.approx(expected, abs=0.05)


def test_band_sets_the_time():
    assert settle.settling_ns(TIME, step(), EVENT, ON, band=0.01) == pytest.approx(
        math.log(100) * TAU * 1e9, abs=0.05)


def test_dead_core_counts_the_whole_run():
    leakage = np.full(TIME.size, -2e-9)

    assert settle.settling_ns(TIME, leakage, EVENT, ON) == pytest.approx(3100.0, rel=1e-12)


def test_wrong_operating_current_flags_not_started():
    assert settle.has_started(ON, ON) is True
    assert settle.has_started(ON * 1.11, ON) is False
    assert settle.has_started(ON * 0.89, ON) is False
    assert settle.settling_ns(TIME, step(), EVENT, 2 * ON) == pytest.approx(3100.0, rel=1e-12)


def test_ringing_settles_at_the_last_excursion():
    period = 100e-9
    moving = ON * (1 - np.exp(-(TIME - EVENT) / TAU) * np.cos(2 * np.pi * (TIME - EVENT) / period))
    current = -np.where(TIME < EVENT, 0.0, moving)

    # Find the last excursion on a grid a thousand times finer
    fine = np.arange(EVENT, 3.1e-6, 1e-12)
    deviation = np.abs(np.exp(-(fine - EVENT) / TAU) * np.cos(2 * np.pi * (fine - EVENT) / period))
    expected = (fine[np.flatnonzero(deviation > 0.02)[-1]] - EVENT) * 1e9

    result = settle.settling_ns(TIME, current, EVENT, ON)
    assert result == pytest.approx(expected, abs=0.2)
    assert math.log(50) * TAU * 1e9 - 50 < result < math.log(50) * TAU * 1e9


def test_already_settled_after_the_event():
    current = np.where(TIME < EVENT - 10e-9, -3 * ON, -ON)

    assert settle.settling_ns(TIME, current, EVENT, ON) == 0.0


def test_still_ringing_at_the_end_counts_the_whole_run():
    current = -ON * (1 + 0.1 * np.cos(2 * np.pi * TIME / 40e-9))

    assert settle.settling_ns(TIME, current, EVENT, ON) == pytest.approx(3100.0, rel=1e-12)


def test_event_outside_the_run_fails():
    with pytest.raises(MeasureError, match="outside the run"):
        settle.settling_ns(TIME, step(), 4e-6, ON)


def test_operating_current_must_be_positive():
    with pytest.raises(MeasureError, match="must be positive"):
        settle.settling_ns(TIME, step(), EVENT, -ON)


def test_cli_prints_named_figure(tmp_path, capsys):
    path = write_run(tmp_path / "enable.txt", step())

    assert settle.main([path, "--event", str(EVENT), "--on", str(ON)]) == 0
    assert figures(capsys.readouterr().out) == pytest.approx(
        {"enable_ns": math.log(50) * TAU * 1e9}, abs=0.05)

    assert settle.main([path, "--event", str(EVENT), "--on", str(ON), "--name", "supply_ns",
                        "--band", "0.01"]) == 0
    assert figures(capsys.readouterr().out) == pytest.approx(
        {"supply_ns": math.log(100) * TAU * 1e9}, abs=0.05)


def test_cli_dead_core(tmp_path, capsys):
    path = write_run(tmp_path / "dead.txt", np.full(TIME.size, -2e-9), name="i(vdd)")

    assert settle.main([path, "--event", str(EVENT), "--on", str(ON), "--column", "i(vdd)"]) == 0
    assert capsys.readouterr().out == "enable_ns = 3100\n"


def test_cli_missing_column_fails(tmp_path, capsys):
    path = write_run(tmp_path / "enable.txt", step(), name="i(vdd)")

    assert settle.main([path, "--event", str(EVENT), "--on", str(ON)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "error: " in captured.err and "no column 'i_supply'" in captured.err


def test_module_runs_from_the_command_line(tmp_path):
    path = write_run(tmp_path / "enable.txt", step())

    run = subprocess.run([sys.executable, "-m", "measure.settle", path, "--event", str(EVENT),
                          "--on", str(ON)], cwd=ROOT, capture_output=True, text=True, check=False)
    assert run.returncode == 0, run.stderr
    assert figures(run.stdout)["enable_ns"] == pytest.approx(math.log(50) * TAU * 1e9, abs=0.05)


def test_cli_reads_on_current_from_operating_point_file(tmp_path, capsys):
    t = np.linspace(0.0, 16e-6, 1601)
    current = np.where(t < 1e-6, 1e-9, 18e-3 * (1.0 - np.exp(-(t - 1e-6) / 0.5e-6)))
    wave = tmp_path / "enable.dat"
    wave.write_text("time i_supply\n" + "".join(f"{a:.12e} {b:.12e}\n" for a, b in zip(t, current)))
    forced = tmp_path / "on.dat"
    forced.write_text("i_on\n-1.8e-02\n")
    assert settle.main([str(wave), "--event", "1e-6", "--on-file", str(forced), "--name", "enable_ns"]) == 0
    value = float(capsys.readouterr().out.split("=")[1])
    assert abs(value - 0.5e3 * np.log(50)) < 20


def test_cli_flags_core_that_never_started_against_operating_point_file(tmp_path, capsys):
    t = np.linspace(0.0, 16e-6, 1601)
    wave = tmp_path / "enable.dat"
    wave.write_text("time i_supply\n" + "".join(f"{a:.12e} 1e-9\n" for a in t))
    forced = tmp_path / "on.dat"
    forced.write_text("i_on\n1.8e-02\n")
    assert settle.main([str(wave), "--event", "1e-6", "--on-file", str(forced)]) == 0
    assert float(capsys.readouterr().out.split("=")[1]) == 16e3
