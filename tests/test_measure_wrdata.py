# wrdata reader tests

from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure import wrdata

CASES = Path(__file__).parent / "cases" / "measure"


def test_reads_columns_by_header_name():
    data = wrdata.read(CASES / "tran.txt")

    assert list(data) == ["time", "v(pin)", "v(outp)", "v(outn)"]
    assert np.allclose(data["time"], [0.0, 1e-11, 2e-11], rtol=0, atol=1e-24)
    assert data["v(outp)"][1] == pytest.approx(0.87173279, rel=1e-12)
    assert data["v(outp)"][2] == pytest.approx(-1.4134729e-3, rel=1e-12)
    assert data["v(outn)"][2] == pytest.approx(1.4134729e-3, rel=1e-12)


def test_reads_noise_spectrum():
    data = wrdata.read(CASES / "noise.txt")

    assert list(data) == ["frequency", "inoise_spectrum"]
    assert data["frequency"].size == 11
    assert data["frequency"][1] == pytest.approx(1.258925411794167e8, rel=1e-15)
    assert data["frequency"][-1] == pytest.approx(1e9, rel=1e-14)


def test_column_falls_back_to_lower_case():
    data = wrdata.read(CASES / "tran.txt")

    assert wrdata.column(data, "v(outn)") is data["v(outn)"]
    assert wrdata.column(data, "V(OUTN)") is data["v(outn)"]


def test_absent_column_is_named():
    data = wrdata.read(CASES / "tran.txt")

    with pytest.raises(MeasureError, match=r"no column 'vdiff'"):
        wrdata.column(data, "vdiff")


@pytest.mark.parametrize("name, message", [
    ("absent.txt", "no such file"),
    ("empty.txt", "empty file"),
    ("blank.txt", "empty file"),
    ("no_header.txt", "no header"),
    ("short_row.txt", r":3: 1 columns where the header names 2"),
    ("long_row.txt", r":3: 3 columns where the header names 2"),
    ("gap.txt", r":3: 0 columns"),
    ("garbled.txt", r":3: '2.0000#000e\+00' is not a number"),
    ("nan.txt", r":3: value nan is not finite"),
    ("one_row.txt", "1 data rows, at least 2"),
    ("repeated.txt", r"repeated: v\(pin\)"),
])
def test_bad_file_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        wrdata.read(CASES / name)


def test_digit_separator_is_not_a_number(tmp_path):
    path = tmp_path / "separator.txt"
    path.write_text("time v(pin)\n0 1\n1e-11 1_000\n")

    with pytest.raises(MeasureError, match="'1_000' is not a number"):
        wrdata.read(path)


def test_directory_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        wrdata.read(tmp_path)
