# Noise figure tests

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure import noise

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "measure"
K = 1.380649e-23


def density(figure_db, rs=50.0):
    """Input-referred noise density that gives figure_db with the source at 290 K."""
    return np.sqrt((10 ** (np.asarray(figure_db) / 10) - 1) * 4 * K * 290 * rs)


def write_spectrum(path, freq, inoise):
    np.savetxt(path, np.column_stack([freq, inoise]), fmt="%.15e",
               header="frequency inoise_spectrum", comments="")
    return str(path)


def figures(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines())}


def test_source_noise_alone_gives_3_db():
    inoise = math.sqrt(4 * K * 290 * 50)

    assert noise.noise_factor(inoise) == pytest.approx(2.0, rel=1e-12)
    assert noise.noise_figure_db(inoise) == pytest.approx(3.0103, abs=1e-4)


def test_matched_load_at_125_c():
    inoise = math.sqrt(4 * K * 398.15 * 50)

    assert noise.noise_factor(inoise) == pytest.approx(1 + 398.15 / 290, rel=1e-12)
    assert noise.noise_factor(inoise) == pytest.approx(2.3729, abs=1e-4)


def test_source_resistance_scales_excess_noise():
    inoise = math.sqrt(4 * K * 290 * 50)

    assert noise.noise_factor(inoise, rs=100.0) == pytest.approx(1.5, rel=1e-12)
    assert noise.noise_factor(inoise, t0=580.0) == pytest.approx(1.5, rel=1e-12)


def test_negative_density_fails():
    with pytest.raises(MeasureError, match="not negative"):
        noise.noise_factor([1e-9, -1e-9])


@pytest.mark.parametrize("values, worst", [
    ([9.0, 4.0, 3.0, 3.5, 3.8, 9.0], 4.0),
    ([9.0, 3.8, 3.0, 3.5, 4.0, 9.0], 4.0),
])
def test_worst_in_band_takes_either_edge(values, worst):
    freq = [100e6, 150e6, 300e6, 600e6, 1e9, 1.01e9]

    assert noise.worst_in_band(freq, values, 150e6, 1e9) == worst


def test_worst_in_band_keeps_a_log_sweep_end():
    freq = [100e6, 500e6, 1.000000000000001e9]

    assert noise.worst_in_band(freq, [1.0, 2.0, 5.0], 150e6, 1e9) == 5.0


def test_worst_in_band_needs_a_point_inside():
    with pytest.raises(MeasureError, match="no point lies in the band"):
        noise.worst_in_band([100e6, 2e9], [3.0, 4.0], 150e6, 1e9)


def test_worst_in_band_refuses_a_short_sweep():
    with pytest.raises(MeasureError, match="miss part of the band"):
        noise.worst_in_band([200e6, 500e6, 1e9], [3.0, 3.0, 3.0], 150e6, 1e9)
    with pytest.raises(MeasureError, match="miss part of the band"):
        noise.worst_in_band([150e6, 500e6, 900e6], [3.0, 3.0, 3.0], 150e6, 1e9)


def test_at_frequency_interpolates_on_log_frequency():
    freq = [1e8, 1e9]

    assert noise.at_frequency(freq, [1.0, 2.0], math.sqrt(1e17)) == pytest.approx(1.5, rel=1e-12)
    assert noise.at_frequency(freq, [1.0, 2.0], 1e8) == 1.0
    assert noise.at_frequency(freq, [2.0, 1.0], 1e9) == 1.0


def test_at_frequency_outside_the_data_fails():
    with pytest.raises(MeasureError, match="outside the data"):
        noise.at_frequency([1e8, 1e9], [1.0, 2.0], 2e9)


def test_unsorted_frequency_fails():
    with pytest.raises(MeasureError, match="rise strictly"):
        noise.at_frequency([1e9, 1e8], [1.0, 2.0], 5e8)


def test_cli_reads_an_ngspice_spectrum(capsys):
    # The spectrum is of a noiseless 50 ohm source into a 50 ohm load at 27 C
    expected = 10 * math.log10(1 + 300.15 / 290)

    assert noise.main([str(CASES / "noise.txt")]) == 0
    assert figures(capsys.readouterr().out) == pytest.approx(
        {"nf_max_db": expected, "nf_500_db": expected}, abs=1e-5)


def test_cli_prints_worst_and_spot(tmp_path, capsys):
    freq = np.logspace(8, 10, 41)
    lna = write_spectrum(tmp_path / "lna.txt", freq, density(np.where(freq < 1.2e9, 2.5, 9.0)))
    worst = density(np.where(freq == freq[4], 3.25, 2.5))
    edge = write_spectrum(tmp_path / "edge.txt", freq, worst)

    assert noise.main([lna]) == 0
    assert figures(capsys.readouterr().out) == pytest.approx(
        {"nf_max_db": 2.5, "nf_500_db": 2.5}, abs=1e-9)

    assert noise.main([edge, "--band", str(freq[4]), "1e9", "--spot", "433.92e6",
                       "--prefix", "nfx"]) == 0
    assert figures(capsys.readouterr().out) == pytest.approx(
        {"nfx_max_db": 3.25, "nfx_434_db": 2.5}, abs=1e-9)


def test_cli_compares_with_baseline(tmp_path, capsys):
    freq = np.logspace(8, 10, 41)
    lna = write_spectrum(tmp_path / "lna.txt", freq, density(np.full(freq.size, 2.5)))
    baseline = write_spectrum(tmp_path / "baseline.txt", freq, density(np.full(freq.size, 4.0)))

    assert noise.main([lna, "--baseline", baseline]) == 0
    assert figures(capsys.readouterr().out) == pytest.approx({
        "nf_max_db": 2.5, "nf_500_db": 2.5,
        "nf_baseline_500_db": 4.0, "nf_improvement_db": 1.5}, abs=1e-9)

    assert noise.main([baseline, "--baseline", lna]) == 0
    assert figures(capsys.readouterr().out)["nf_improvement_db"] == pytest.approx(-1.5, abs=1e-9)


def test_cli_rs_option(tmp_path, capsys):
    freq = np.logspace(8, 10, 41)
    inoise = np.full(freq.size, math.sqrt(4 * K * 290 * 100))
    path = write_spectrum(tmp_path / "lna.txt", freq, inoise)

    assert noise.main([path, "--rs", "100"]) == 0
    assert figures(capsys.readouterr().out)["nf_max_db"] == pytest.approx(3.0103, abs=1e-4)


def test_cli_missing_baseline_fails(tmp_path, capsys):
    freq = np.logspace(8, 10, 41)
    lna = write_spectrum(tmp_path / "lna.txt", freq, density(np.full(freq.size, 2.5)))

    assert noise.main([lna, "--baseline", str(tmp_path / "absent.txt")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "error: " in captured.err and "no such file" in captured.err


def test_cli_wrong_column_fails(tmp_path, capsys):
    path = tmp_path / "onoise.txt"
    path.write_text("frequency onoise_spectrum\n1e8 1e-9\n1e10 1e-9\n")

    assert noise.main([str(path)]) == 1
    assert "error: " in capsys.readouterr().err


def test_module_runs_from_the_command_line(tmp_path):
    freq = np.logspace(8, 10, 41)
    path = write_spectrum(tmp_path / "lna.txt", freq, density(np.full(freq.size, 3.0)))

    run = subprocess.run([sys.executable, "-m", "measure.noise", path],
                         cwd=ROOT, capture_output=True, text=True, check=False)
    assert run.returncode == 0, run.stderr
    assert run.stdout == "nf_max_db = 3\nnf_500_db = 3\n"

    run = subprocess.run([sys.executable, "-m", "measure.noise", str(tmp_path / "absent.txt")],
                         cwd=ROOT, capture_output=True, text=True, check=False)
    assert run.returncode == 1
    assert run.stderr.startswith("error: ")
