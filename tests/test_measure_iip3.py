# IIP3 tests

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure import iip3

ROOT = Path(__file__).resolve().parents[1]
STEP = 10e-12
TIME = np.arange(0, 100e-9 + STEP / 2, STEP)
W1 = 2 * np.pi * 450e6
W2 = 2 * np.pi * 550e6
W350 = 2 * np.pi * 350e6
W650 = 2 * np.pi * 650e6


def cubic(emf, a1=4.0, a3=-0.5):
    """y = a1 x + a3 x^3, with x = emf / 2 per tone as at a matched 50 ohm input."""
    x = emf / 2 * (np.cos(W1 * TIME) + np.cos(W2 * TIME + 0.7))
    return a1 * x + a3 * x ** 3


def closed_form_dbm(a1=4.0, a3=-0.5):
    amplitude_x = math.sqrt(4 / 3 * abs(a1 / a3))
    emf = 2 * amplitude_x
    return 10 * math.log10(emf ** 2 / (8 * 50) / 1e-3)


def tones(emf, gain, lower, upper, order=3, upper_gain=None):
    """Fundamentals of gain * emf, products of lower or upper * emf^order."""
    upper_gain = gain if upper_gain is None else upper_gain
    return (0.9 + emf * (gain * np.cos(W1 * TIME) + upper_gain * np.sin(W2 * TIME))
            + lower * emf ** order * np.cos(W350 * TIME + 1.0)
            + upper * emf ** order * np.sin(W650 * TIME - 0.3))


def write_run(path, y, time=TIME, name="vdiff"):
    np.savetxt(path, np.column_stack([time, y]), fmt="%.12e", header=f"time {name}", comments="")
    return str(path)


def figures(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines())}


def test_available_power_of_one_tone():
    assert iip3.available_dbm(0.2) == pytest.approx(-10.0, abs=1e-12)
    assert iip3.available_dbm(2.0) == pytest.approx(10.0, abs=1e-12)


def test_cubic_matches_closed_form():
    low = iip3.tones(TIME, cubic(0.02))
    high = iip3.tones(TIME, cubic(0.06))

    _, value_low = iip3.worst(iip3.intercepts(low, 0.02))
    _, value_high = iip3.worst(iip3.intercepts(high, 0.06))
    assert value_low == pytest.approx(closed_form_dbm(), abs=0.2)
    assert value_high == pytest.approx(closed_form_dbm(), abs=0.2)

    for slope in iip3.slopes(low, 0.02, high, 0.06).values():
        assert slope == pytest.approx(3.0, abs=0.1)


def test_tone_amplitudes_are_exact():
    levels = iip3.tones(TIME, tones(0.1, 10.0, 2.0, 3.0))

    assert levels[450e6] == pytest.approx(1.0, rel=1e-9)
    assert levels[550e6] == pytest.approx(1.0, rel=1e-9)
    assert levels[350e6] == pytest.approx(2e-3, rel=1e-9)
    assert levels[650e6] == pytest.approx(3e-3, rel=1e-9)


@pytest.mark.parametrize("lower, upper, side, gain", [
    (4.0, 1.0, 350e6, 10.0),
    (1.0, 4.0, 650e6, 20.0),
])
def test_worse_side_is_reported(lower, upper, side, gain):
    # Give 550 MHz twice the gain of 450 MHz, so each product must be held to its own neighbour
    levels = iip3.tones(TIME, tones(0.05, 10.0, lower, upper, upper_gain=20.0))
    product, value = iip3.worst(iip3.intercepts(levels, 0.05))

    assert product == side
    assert value == pytest.approx(10 * math.log10(gain / (4.0 * 0.4)), abs=1e-6)


def test_only_the_last_periods_count():
    y = tones(0.05, 10.0, 1.0, 1.0)
    y[TIME < 100e-9 - 80e-9 - STEP / 2] *= 3.0

    levels = iip3.tones(TIME, y, periods=4)

    assert levels[450e6] == pytest.approx(0.5, rel=1e-9)


def test_non_uniform_grid_fails():
    time = TIME.copy()
    time[500] += 0.3 * STEP

    with pytest.raises(MeasureError, match="not uniform"):
        iip3.tones(time, tones(0.05, 10.0, 1.0, 1.0))


def test_short_run_fails():
    with pytest.raises(MeasureError, match="shorter than 6 periods"):
        iip3.tones(TIME, tones(0.05, 10.0, 1.0, 1.0), periods=6)


def test_linear_output_has_no_intercept():
    levels = iip3.tones(TIME, tones(0.05, 10.0, 0.0, 0.0))

    assert levels[350e6] < 1e-12
    levels[350e6] = 0.0
    with pytest.raises(MeasureError, match="no IM3 product at 350 MHz"):
        iip3.intercepts(levels, 0.05)


def test_levels_in_the_wrong_order_fail():
    low = iip3.tones(TIME, cubic(0.02))
    high = iip3.tones(TIME, cubic(0.06))

    with pytest.raises(MeasureError, match="must lie above"):
        iip3.slopes(high, 0.06, low, 0.02)


def test_cli_prints_intercepts_and_slope(tmp_path, capsys):
    low = write_run(tmp_path / "low.txt", cubic(0.02))
    high = write_run(tmp_path / "high.txt", cubic(0.06))

    assert iip3.main(["--low", low, "0.02", "--high", high, "0.06"]) == 0
    result = figures(capsys.readouterr().out)
    assert list(result) == ["iip3_dbm", "iip3_high_dbm", "im3_slope"]
    assert result["iip3_dbm"] == pytest.approx(closed_form_dbm(), abs=0.2)
    assert result["iip3_high_dbm"] == pytest.approx(closed_form_dbm(), abs=0.2)
    assert result["im3_slope"] == pytest.approx(3.0, abs=0.1)


def test_cli_second_order_growth_is_refused(tmp_path, capsys):
    low = write_run(tmp_path / "low.txt", tones(0.02, 10.0, 1.0, 2.0, order=2), name="v(out)")
    high = write_run(tmp_path / "high.txt", tones(0.06, 10.0, 1.0, 2.0, order=2), name="v(out)")

    code = iip3.main(["--low", low, "0.02", "--high", high, "0.06", "--column", "v(out)"])
    captured = capsys.readouterr()

    assert code == 1
    assert figures(captured.out)["im3_slope"] == pytest.approx(2.0, abs=1e-6)
    assert "error: IM3 at 650 MHz grows 2 dB/dB" in captured.err


def test_cli_garbled_run_fails(tmp_path, capsys):
    low = write_run(tmp_path / "low.txt", cubic(0.02))
    high = tmp_path / "high.txt"
    high.write_text("time vdiff\n0 0.1\n1e-11 0.2 0.3\n")

    assert iip3.main(["--low", low, "0.02", "--high", str(high), "0.06"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "error: " in captured.err and "3 columns" in captured.err


def test_module_runs_from_the_command_line(tmp_path):
    low = write_run(tmp_path / "low.txt", cubic(0.02))
    high = write_run(tmp_path / "high.txt", cubic(0.06))

    run = subprocess.run([sys.executable, "-m", "measure.iip3", "--low", low, "0.02",
                          "--high", high, "0.06", "--periods", "5"],
                         cwd=ROOT, capture_output=True, text=True, check=False)
    assert run.returncode == 0, run.stderr
    assert figures(run.stdout)["iip3_dbm"] == pytest.approx(closed_form_dbm(), abs=0.2)
