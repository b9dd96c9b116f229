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


FM = (96e6, 104e6)
FM_TIME = np.arange(0, 140e-9, 50e-12)


def write_fm_level(path, emf, a1=8.0, a2=16.0, sum_gain=1.0):
    """Output of a1 x + a2 x^2 with the FM pair on the pin; sum_gain scales the 200 MHz product."""
    w1, w2 = (2 * np.pi * f * FM_TIME for f in FM)
    a = emf / 2
    out = a1 * a * (np.cos(w1) + np.cos(w2))
    out += a2 * a ** 2 * (1 + 0.5 * np.cos(2 * w1) + 0.5 * np.cos(2 * w2) + np.cos(w2 - w1)
                          + sum_gain * np.cos(w1 + w2))
    np.savetxt(path, np.column_stack([FM_TIME, out]), fmt="%.15e", header="time vdiff",
               comments="")
    return str(path)


def fm_args(low, high):
    return ["--low", low, "12.5e-3", "--high", high, "25e-3", "--tones", "96e6", "104e6",
            "--product", "sum", "--suffix", "fm"]


def test_the_fm_pair_reads_the_sum_product_under_its_own_names(tmp_path, capsys):
    low = write_fm_level(tmp_path / "low.dat", 12.5e-3)
    high = write_fm_level(tmp_path / "high.dat", 25e-3)

    code = iip2.main(fm_args(low, high))
    values = figures(capsys.readouterr().out)

    assert code == 0
    assert values["iip2_fm_dbm"] == pytest.approx(model_fit.available_dbm(2 * 8.0 / 16.0),
                                                  abs=1e-3)
    assert values["im2_fm_slope"] == pytest.approx(2.0, abs=1e-3)


def test_a_sum_product_weaker_than_the_difference_raises_the_fm_intercept(tmp_path, capsys):
    # a stage with memory: the 200 MHz product is 6 dB below what the 8 MHz one implies
    low = write_fm_level(tmp_path / "low.dat", 12.5e-3, sum_gain=0.5)
    high = write_fm_level(tmp_path / "high.dat", 25e-3, sum_gain=0.5)

    iip2.main(fm_args(low, high))
    values = figures(capsys.readouterr().out)

    expected = model_fit.available_dbm(2 * 8.0 / 16.0) + 20 * math.log10(2)
    assert values["iip2_fm_dbm"] == pytest.approx(expected, abs=1e-3)


def test_an_fm_run_shorter_than_the_8_mhz_period_fails(tmp_path, capsys):
    low = write_fm_level(tmp_path / "low.dat", 12.5e-3)
    path = tmp_path / "short.dat"
    table = np.loadtxt(low, skiprows=1)
    np.savetxt(path, table[FM_TIME < 100e-9], header="time vdiff", comments="")

    code = iip2.main(fm_args(low, str(path)))

    assert code != 0
    assert "shorter than 1.25e-07" in capsys.readouterr().err


def test_tones_without_a_common_grid_fail(tmp_path, capsys):
    low = write_fm_level(tmp_path / "low.dat", 12.5e-3)

    code = iip2.main(["--low", low, "12.5e-3", "--high", low, "25e-3",
                      "--tones", "96e6", "104.0000003e6"])

    assert code != 0
    assert "no common grid" in capsys.readouterr().err
