# Model fit and block-run reader tests

import math

import numpy as np
import pytest

from measure import MeasureError
from measure import model_blocks, model_fit

FREQ = np.logspace(8, np.log10(2e9), 27)
PERIOD = 20e-9
STEP = 20e-12


def two_tone_run(path, a1, a2, a3, f0, q, amplitude=25e-3):
    """Pin and outputs of a polynomial followed by S2, over whole periods of 50 MHz."""
    t = np.arange(0, PERIOD, STEP)
    phase1, phase2 = 0.3, -1.1
    pin = amplitude * (np.cos(2 * np.pi * model_fit.F1 * t + phase1)
                       + np.cos(2 * np.pi * model_fit.F2 * t + phase2))
    spectrum = np.fft.rfft(a1 * pin + a2 * pin ** 2 + a3 * pin ** 3)
    bins = np.fft.rfftfreq(t.size, STEP)
    section = model_fit.second_order(bins, f0, q)
    section[0] = 1
    out = np.fft.irfft(spectrum * section, t.size)

    # Repeat the period so the run is longer than the reader's window
    repeats = 3
    t_all = np.arange(repeats * t.size) * STEP
    columns = [t_all, np.tile(pin, repeats), np.tile(out, repeats), np.tile(-out, repeats)]
    np.savetxt(path, np.column_stack(columns), fmt="%.15e", header="time v(pin) v(outp) v(outn)",
               comments="")
    return path


def ac_table(path, columns):
    names = ["frequency"] + [f"{node}_{part}" for node in model_blocks.NODES for part in ("re", "im")]
    values = [FREQ]
    for node in model_blocks.NODES:
        values += [columns[node].real, columns[node].imag]
    np.savetxt(path, np.column_stack(values), fmt="%.15e", header=" ".join(names), comments="")
    return path


def balun_nodes(cg_gain=4.1, cs_gain=-3.9):
    pin = 0.53 * model_fit.first_order(FREQ, 2.1e9, 1.3e9)
    return {"emf": np.ones_like(FREQ, dtype=complex), "pin": pin,
            "rfin": pin * model_fit.second_order(FREQ, 2.9e9, 2.0),
            "outp": pin * cg_gain * model_fit.second_order(FREQ, 1.8e9, 0.75),
            "outn": pin * cs_gain * model_fit.second_order(FREQ, 2.0e9, 0.8)}


def test_first_order_fit_finds_a_known_pole_and_zero():
    response = 0.53 * model_fit.first_order(FREQ, 2.1e9, 1.3e9)

    fit = model_fit.fit_first_order(FREQ, response)

    assert fit["gain"] == pytest.approx(0.53, rel=1e-6)
    assert fit["fz_hz"] == pytest.approx(2.1e9, rel=1e-5)
    assert fit["fp_hz"] == pytest.approx(1.3e9, rel=1e-5)


@pytest.mark.parametrize("a1, f0, q", [(4.1, 1.8e9, 0.75), (-3.9, 2.0e9, 0.8), (2.0, 3.0e9, 0.3)])
def test_two_pole_fit_finds_known_poles_and_sign(a1, f0, q):
    fit = model_fit.fit_two_pole(FREQ, a1 * model_fit.second_order(FREQ, f0, q))

    assert fit["a1"] == pytest.approx(a1, rel=1e-6)
    assert fit["f0_hz"] == pytest.approx(f0, rel=1e-5)
    assert fit["q"] == pytest.approx(q, rel=1e-5)
    assert fit["misfit_db"] < 1e-6


def test_one_real_pole_response_at_its_pole():
    # S1 with its zero far away is one pole, 3 dB down at the pole
    value = model_fit.first_order(1e9, 1e15, 1e9)

    assert 20 * math.log10(abs(value)) == pytest.approx(-3.0103, abs=1e-3)


def test_phasor_of_a_known_tone_on_a_ramp():
    t = np.arange(0, 10e-9, 20e-12)
    y = 0.7 + 3e6 * t + 0.25 * np.cos(2 * np.pi * 450e6 * t - 0.4)

    value = model_fit.phasors(t, y, [450e6, 550e6])

    assert abs(value[0]) == pytest.approx(0.25, rel=1e-9)
    assert np.angle(value[0]) == pytest.approx(-0.4, abs=1e-9)
    assert abs(value[1]) < 1e-12


def test_polynomial_finds_known_a2_and_a3(tmp_path):
    path = two_tone_run(tmp_path / "tran.dat", 4.1, -6.3, -39.0, 1.8e9, 0.75)

    tones = model_blocks.read_tran(path)
    found = model_fit.polynomial(tones["pin"], tones["outp"], 1.8e9, 0.75)

    assert found["a2"] == pytest.approx(-6.3, rel=1e-4)
    assert found["a3"] == pytest.approx(-39.0, rel=1e-4)
    assert found["a1"].real == pytest.approx(4.1 + 2.25 * -39.0 * 25e-3 ** 2, rel=1e-4)


def test_polynomial_catches_the_wrong_section():
    t = np.arange(0, 3 * PERIOD, STEP)
    pin = 25e-3 * (np.cos(2 * np.pi * model_fit.F1 * t) + np.cos(2 * np.pi * model_fit.F2 * t))
    out = 2.0 * pin ** 2
    table_pin = dict(zip(model_fit.PRODUCTS, model_fit.phasors(t, pin, model_fit.PRODUCTS)))
    table_out = dict(zip(model_fit.PRODUCTS, model_fit.phasors(t, out, model_fit.PRODUCTS)))

    right = model_fit.polynomial(table_pin, table_out, 1e15, 1.0)
    wrong = model_fit.polynomial(table_pin, table_out, 1e8, 1.0)

    assert right["a2"] == pytest.approx(2.0, rel=1e-6)
    assert abs(wrong["a2"] - 2.0) > 0.5


def quadrature_levels(cg_a2, cs_a2, amplitude=25e-3):
    """Tone tables whose 100 MHz products give the path a2 values asked for, without sections."""
    table_pin = {frequency: amplitude for frequency in model_fit.PRODUCTS}
    outputs = {}
    for output, a2 in (("outp", cg_a2), ("outn", cs_a2)):
        table = dict(table_pin)
        table[model_fit.IM2] = a2 * amplitude ** 2
        outputs[output] = table
    paths = {path: {"f0_hz": 1e15, "q": 1.0} for path in ("cg", "cs")}
    return paths, {amplitude: {"pin": table_pin, **outputs}}


def test_a_cg_a2_near_zero_at_a_large_angle_passes():
    cg = 0.4 * np.exp(1j * np.radians(63.5))
    paths, levels = quadrature_levels(cg, -11.3)

    result = model_blocks.fit_polynomials(paths, levels)

    assert result["cg"]["a2_angle_deg"] == pytest.approx(63.5, abs=1e-4)
    assert result["cg"]["a2"] == pytest.approx(cg.real, rel=1e-6)
    expected = math.degrees(math.atan2(cg.imag, cg.real + 11.3))
    assert result["diff"]["a2_angle_deg"] == pytest.approx(expected, abs=1e-4)
    assert expected < 2


def test_a_differential_a2_in_quadrature_fails():
    paths, levels = quadrature_levels(-6.2 + 4.0j, -6.2 - 4.0j)

    with pytest.raises(MeasureError, match="differential a2 .* off the real axis"):
        model_blocks.fit_polynomials(paths, levels)


@pytest.mark.parametrize("cg_a2, cs_a2", [(-6.2, -21.2 + 3.0j), (-21.2 + 3.0j, -6.2)])
def test_unequal_a2_give_the_same_angle_in_both_orders(cg_a2, cs_a2):
    paths, levels = quadrature_levels(cg_a2, cs_a2)

    result = model_blocks.fit_polynomials(paths, levels)

    assert result["cg"]["a2"] == pytest.approx(complex(cg_a2).real, rel=1e-6)
    assert result["cs"]["a2"] == pytest.approx(complex(cs_a2).real, rel=1e-6)
    assert result["diff"]["a2_angle_deg"] == pytest.approx(math.degrees(math.atan2(3.0, 15.0)),
                                                           abs=1e-4)


def test_a_path_a2_off_axis_whose_quadrature_the_other_cancels_passes():
    paths, levels = quadrature_levels(-6.2 + 9.0j, -21.2 + 9.0j)

    result = model_blocks.fit_polynomials(paths, levels)

    assert result["cs"]["a2_angle_deg"] > 20
    assert result["cg"]["a2_angle_deg"] > 45
    assert result["diff"]["a2_angle_deg"] == pytest.approx(0, abs=1e-4)


def test_the_worst_level_sets_the_differential_angle():
    paths, low = quadrature_levels(-6.2, -21.2, 25e-3)
    _, high = quadrature_levels(-6.2 + 20.0j, -21.2, 50e-3)

    with pytest.raises(MeasureError, match="differential a2"):
        model_blocks.fit_polynomials(paths, {**low, **high})


def test_small_signal_removes_a_square_law_error():
    def measured(amplitude):
        return -6.3 + 80.0 * amplitude ** 2

    value = model_fit.small_signal(measured(25e-3), measured(50e-3), 25e-3, 50e-3)

    assert value == pytest.approx(-6.3, rel=1e-12)


def test_small_signal_refuses_levels_out_of_order():
    with pytest.raises(MeasureError):
        model_fit.small_signal(1.0, 1.0, 50e-3, 25e-3)


def test_real_coefficient_keeps_the_in_phase_part_and_its_angle():
    value, angle = model_fit.real_coefficient(-6.3 + 0.1j)

    assert value == pytest.approx(-6.3, rel=1e-12)
    assert angle == pytest.approx(math.degrees(math.atan2(0.1, 6.3)), rel=1e-9)
    assert model_fit.real_coefficient(5.0 + 5.0j)[1] == pytest.approx(45.0, rel=1e-12)


def test_real_coefficient_refuses_a_value_that_is_not_finite():
    with pytest.raises(MeasureError):
        model_fit.real_coefficient(complex(float("nan"), 0))


def test_second_order_intercept_of_a_known_polynomial():
    # IM2 equals the tone where a1 A = a2 A^2, so at A = a1 / a2 on the pin; a matched pin is half the EMF
    a1, a2, emf = 8.0, 16.0, 10e-3
    pin = emf / 2
    expected = model_fit.available_dbm(2 * a1 / a2)

    value = model_fit.intercept_dbm(emf, a1 * pin, a2 * pin ** 2, 2)

    assert value == pytest.approx(expected, abs=1e-9)
    assert model_fit.intercept_dbm(emf, a1 * pin, 2 * a2 * pin ** 2, 2) == pytest.approx(
        expected - 20 * math.log10(2), abs=1e-9)


def test_noise_factor_of_a_matched_load_at_398_kelvin():
    density = 4 * model_fit.BOLTZMANN * 398.15 * 50

    assert model_fit.noise_factor(density) == pytest.approx(1 + 398.15 / 290, rel=1e-12)


def test_linear_fit_of_a_known_balun(tmp_path):
    freq, nodes = model_blocks.read_ac(ac_table(tmp_path / "ac.dat", balun_nodes()))

    divider, pad, paths = model_blocks.fit_linear(freq, nodes)

    assert divider["gain"] == pytest.approx(0.53, rel=1e-6)
    assert pad["q"] == pytest.approx(2.0, rel=1e-5)
    assert paths["cg"]["a1"] == pytest.approx(4.1, rel=1e-6)
    assert paths["cs"]["a1"] == pytest.approx(-3.9, rel=1e-6)


def test_linear_fit_catches_a_swapped_sign(tmp_path):
    freq, nodes = model_blocks.read_ac(ac_table(tmp_path / "ac.dat", balun_nodes(cs_gain=3.9)))

    with pytest.raises(MeasureError, match="signs of a balun"):
        model_blocks.fit_linear(freq, nodes)


def test_model_response_catches_a_factor_of_two(tmp_path):
    freq, nodes = model_blocks.read_ac(ac_table(tmp_path / "ac.dat", balun_nodes()))
    divider, pad, paths = model_blocks.fit_linear(freq, nodes)
    zero = {"a2": 0.0, "a3": 0.0}
    params = model_blocks.parameters(divider, pad, paths, {"cg": zero, "cs": zero}, 0.0)
    truth = abs(np.interp(500e6, FREQ, nodes["outp"] - nodes["outn"])
                / np.interp(500e6, FREQ, nodes["pin"]))

    _, cg, cs = model_blocks.model_response(params, 500e6)
    doubled = dict(params, cs_a1=2 * params["cs_a1"])
    _, cg2, cs2 = model_blocks.model_response(doubled, 500e6)

    assert abs(20 * math.log10(abs(cg - cs) / truth)) < 0.01
    assert abs(20 * math.log10(abs(cg2 - cs2) / truth)) > 0.5


def test_a_response_too_far_from_two_poles_fails():
    response = 4.0 * np.exp(-2j * np.pi * FREQ * 2e-9)

    with pytest.raises(MeasureError, match="misses"):
        model_fit.fit_two_pole(FREQ, response)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "ac.dat"
    np.savetxt(path, np.column_stack([FREQ, FREQ]), header="frequency pin_re", comments="")

    with pytest.raises(MeasureError, match="no column"):
        model_blocks.read_ac(path)


def test_garbled_run_fails(tmp_path):
    path = two_tone_run(tmp_path / "tran.dat", 4.1, -6.3, -39.0, 1.8e9, 0.75)
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")

    with pytest.raises(MeasureError, match="not a number"):
        model_blocks.read_tran(path)


def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        model_blocks.read_tran(tmp_path / "absent.dat")


def test_short_run_fails(tmp_path):
    path = tmp_path / "tran.dat"
    t = np.arange(0, 5e-9, STEP)
    np.savetxt(path, np.column_stack([t, t, t, t]), header="time v(pin) v(outp) v(outn)",
               comments="")

    with pytest.raises(MeasureError, match="shorter"):
        model_blocks.read_tran(path)


def test_bench_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)

    with pytest.raises(MeasureError, match="through signoff"):
        model_blocks.environment()


def test_ngspice_error_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken deck\nr1 a 0 1k\n.control\nset num_threads=1\nop\n"
                    f"print v(nowhere)\nwrdata {tmp_path / 'out.dat'} v(a)\n.endc\n.end\n")

    with pytest.raises(MeasureError):
        model_blocks.run_ngspice(deck, [tmp_path / "never.dat"])
