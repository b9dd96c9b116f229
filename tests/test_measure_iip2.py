# Two-tone IIP2 tests

import math

import numpy as np
import pytest

from measure import iip2, model_fit

STEP = 20e-12
TIME = np.arange(0, 23e-9, STEP)


def write_level(path, emf, a1=8.0, a2=16.0, power=2):
    """Output of a1 x + a2 x^power with x the matched pin, half the EMF of each tone."""
    pin = emf / 2 * (np.cos(2 * np.pi * model_fit.F1 * TIME) + np.cos(2 * np.pi * model_fit.F2 * TIME))
    out = a1 * pin + a2 * pin ** power
    np.savetxt(path, np.column_stack([TIME, out]), fmt="%.15e", header="time vdiff", comments="")
    return str(path)


def figures(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines())}


def test_known_intercept_and_slope(tmp_path, capsys):
    low = write_level(tmp_path / "low.dat", 12.5e-3)
    high = write_level(tmp_path / "high.dat", 25e-3)

    code = iip2.main(["--low", low, "12.5e-3", "--high", high, "25e-3"])
    values = figures(capsys.readouterr().out)

    # IM2 meets the tone where a1 A = a2 A^2 on the pin, at an EMF of 2 a1 / a2 a tone
    assert code == 0
    assert values["iip2_dbm"] == pytest.approx(model_fit.available_dbm(2 * 8.0 / 16.0), abs=1e-3)
    assert values["iip2_high_dbm"] == pytest.approx(values["iip2_dbm"], abs=1e-3)
    assert values["im2_slope"] == pytest.approx(2.0, abs=1e-3)


def test_doubled_a2_lowers_the_intercept_by_6_db(tmp_path, capsys):
    low = write_level(tmp_path / "low.dat", 12.5e-3, a2=32.0)
    high = write_level(tmp_path / "high.dat", 25e-3, a2=32.0)

    iip2.main(["--low", low, "12.5e-3", "--high", high, "25e-3"])
    values = figures(capsys.readouterr().out)

    expected = model_fit.available_dbm(2 * 8.0 / 16.0) - 20 * math.log10(2)
    assert values["iip2_dbm"] == pytest.approx(expected, abs=1e-3)


def test_a_product_that_is_not_second_order_fails(tmp_path, capsys):
    # a fourth-order term also lands at 100 MHz, but grows 4 dB per dB
    low = write_level(tmp_path / "low.dat", 12.5e-3, a2=1e6, power=4)
    high = write_level(tmp_path / "high.dat", 25e-3, a2=1e6, power=4)

    code = iip2.main(["--low", low, "12.5e-3", "--high", high, "25e-3"])

    assert code != 0
    assert "not a second-order intercept" in capsys.readouterr().err


def test_missing_run_fails(tmp_path, capsys):
    high = write_level(tmp_path / "high.dat", 25e-3)

    code = iip2.main(["--low", str(tmp_path / "absent.dat"), "12.5e-3", "--high", high, "25e-3"])

    assert code != 0
    assert "no such file" in capsys.readouterr().err


def test_garbled_amplitude_fails(tmp_path, capsys):
    low = write_level(tmp_path / "low.dat", 12.5e-3)
    high = write_level(tmp_path / "high.dat", 25e-3)

    code = iip2.main(["--low", low, "12.5mV", "--high", high, "25e-3"])

    assert code != 0
    assert "not a number" in capsys.readouterr().err


def test_short_run_fails(tmp_path, capsys):
    path = tmp_path / "short.dat"
    t = TIME[TIME < 10e-9]
    np.savetxt(path, np.column_stack([t, np.sin(t)]), header="time vdiff", comments="")
    high = write_level(tmp_path / "high.dat", 25e-3)

    code = iip2.main(["--low", str(path), "12.5e-3", "--high", high, "25e-3"])

    assert code != 0
    assert "shorter" in capsys.readouterr().err
