# Single-tone gain tests

import cmath
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure import tone

ROOT = Path(__file__).resolve().parents[1]
FREQ = 500e6
STEP = 10e-12
TIME = np.arange(0, 60e-9 + STEP / 2, STEP)
OMEGA = 2 * np.pi * FREQ


def write_run(path, columns, time=TIME):
    names = " ".join(["time", *columns])
    np.savetxt(path, np.column_stack([time, *columns.values()]), fmt="%.12e",
               header=names, comments="")
    return str(path)


def figures(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines())}


def test_phasor_of_a_known_cosine():
    y = 0.4 + 2.0 * np.cos(OMEGA * TIME + math.radians(30))

    value = tone.phasor(TIME[-4000:], y[-4000:], FREQ)

    assert abs(value) == pytest.approx(2.0, rel=1e-9)
    assert math.degrees(cmath.phase(value)) == pytest.approx(30.0, abs=1e-6)


def test_phasor_of_a_sine_lags_by_90_degrees():
    value = tone.phasor(TIME, np.sin(OMEGA * TIME), FREQ)

    assert math.degrees(cmath.phase(value)) == pytest.approx(-90.0, abs=1e-6)


def test_swapped_output_keeps_gain_and_flips_phase():
    vin = 0.01 * np.cos(OMEGA * TIME)
    vout = 0.05 * np.cos(OMEGA * TIME + 0.2)

    direct = tone.phasor(TIME, vout, FREQ) / tone.phasor(TIME, vin, FREQ)
    swapped = tone.phasor(TIME, -vout, FREQ) / tone.phasor(TIME, vin, FREQ)

    assert tone.gain_db(TIME, vin, -vout, FREQ) == pytest.approx(
        tone.gain_db(TIME, vin, vout, FREQ), abs=1e-12)
    assert cmath.phase(direct) == pytest.approx(0.2, abs=1e-9)
    assert math.degrees(cmath.phase(swapped / direct)) == pytest.approx(180.0, abs=1e-6)


@pytest.mark.parametrize("ratio", [5.0, 0.25])
def test_gain_of_known_ratio(ratio):
    vin = 0.3 + 0.01 * np.cos(OMEGA * TIME)
    vout = 0.9 + 0.01 * ratio * np.sin(OMEGA * TIME) + 0.002 * np.cos(2 * OMEGA * TIME)

    assert tone.gain_db(TIME, vin, vout, FREQ) == pytest.approx(20 * math.log10(ratio), abs=1e-9)


def test_only_the_last_periods_count():
    vin = 0.01 * np.cos(OMEGA * TIME)
    vout = 0.1 * np.cos(OMEGA * TIME)
    vout[TIME < 60e-9 - 20 / FREQ - STEP / 2] *= 0.2

    assert tone.gain_db(TIME, vin, vout, FREQ, periods=20) == pytest.approx(20.0, abs=1e-9)
    assert tone.gain_db(TIME, vin, vout, FREQ, periods=21) < 19.9


def test_uneven_time_steps_are_fitted():
    generator = np.random.default_rng(7)
    time = np.cumsum(generator.uniform(5e-12, 15e-12, 6000))
    vin = 0.01 * np.cos(OMEGA * time)
    vout = 0.05 * np.cos(OMEGA * time - 1.0)

    assert tone.gain_db(time, vin, vout, FREQ) == pytest.approx(20 * math.log10(5), abs=1e-9)


def test_short_run_fails():
    with pytest.raises(MeasureError, match="shorter than 40 periods"):
        tone.gain_db(TIME, np.cos(OMEGA * TIME), np.cos(OMEGA * TIME), FREQ, periods=40)


def test_silent_input_fails():
    with pytest.raises(MeasureError, match="input carries no tone"):
        tone.gain_db(TIME, np.full(TIME.size, 0.9), np.cos(OMEGA * TIME), FREQ)


def test_coarse_sampling_fails():
    time = np.arange(0, 60e-9, 1.5e-9)
    with pytest.raises(MeasureError, match="cannot resolve"):
        tone.gain_db(time, np.cos(OMEGA * time), np.cos(OMEGA * time), FREQ)


def test_cli_differential_pair(tmp_path, capsys):
    vin = 0.01 * np.cos(OMEGA * TIME)
    path = write_run(tmp_path / "function.txt", {
        "v(pin)": vin,
        "v(outp)": 0.9 + 0.025 * np.cos(OMEGA * TIME),
        "v(outn)": 0.9 - 0.025 * np.cos(OMEGA * TIME),
    })

    assert tone.main([path, "--freq", "500e6", "--out-p", "v(outp)", "--out-n", "v(outn)"]) == 0
    assert figures(capsys.readouterr().out) == pytest.approx(
        {"tran_gain_db": 20 * math.log10(5)}, abs=1e-6)

    assert tone.main([path, "--out", "v(outp)", "--name", "single_gain_db"]) == 0
    assert figures(capsys.readouterr().out) == pytest.approx(
        {"single_gain_db": 20 * math.log10(2.5)}, abs=1e-6)


def test_cli_missing_column_fails(tmp_path, capsys):
    path = write_run(tmp_path / "function.txt", {"v(pin)": np.cos(OMEGA * TIME)})

    assert tone.main([path]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "error: " in captured.err and "no column 'vdiff'" in captured.err


def test_module_runs_from_the_command_line(tmp_path):
    path = write_run(tmp_path / "function.txt", {
        "v(pin)": 0.01 * np.cos(OMEGA * TIME), "vdiff": -0.05 * np.cos(OMEGA * TIME)})

    run = subprocess.run([sys.executable, "-m", "measure.tone", path, "--periods", "10"],
                         cwd=ROOT, capture_output=True, text=True, check=False)
    assert run.returncode == 0, run.stderr
    assert run.stdout == "tran_gain_db = 13.9794\n"
