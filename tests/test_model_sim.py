# Real-number model tests

import cmath
import math
import os
import subprocess

import numpy as np
import pytest
from scipy import signal

from measure import MeasureError
from measure import model_sim, tone

SIMULATORS = model_sim.SIMULATORS
FREQ = 500e6
MASK = (1 << 64) - 1

BASE = {
    "dt_s": 10e-12, "steps": 6000, "seed": 1,
    "tone1_hz": FREQ, "tone1_v": 0.01, "tone2_hz": 550e6, "tone2_v": 0.0, "noise_v2_hz": 0.0,
    "div_gain": 0.5, "div_fz_hz": 6e9, "div_fp_hz": 2.5e9,
    "pad_gain": 0.98, "pad_f0_hz": 8e9, "pad_q": 1.2,
    "cg_a1": 4.0, "cg_a2": 0.0, "cg_a3": 0.0, "cg_f0_hz": 1.8e9, "cg_q": 0.75,
    "cs_a1": -4.2, "cs_a2": 0.0, "cs_a3": 0.0, "cs_f0_hz": 3.2e9, "cs_q": 0.5,
}

# flat input network and no tones, for the noise runs
QUIET = {
    "tone1_v": 0.0, "tone2_v": 0.0, "noise_v2_hz": 1e-18,
    "div_gain": 1.0, "div_fz_hz": 4e9, "div_fp_hz": 4e9, "pad_f0_hz": 4e9,
}


def params(**changes):
    values = dict(BASE)
    values.update(changes)
    return values


def first_order(f, zero_hz, pole_hz):
    s = 2j * math.pi * f
    return (1 + s / (2 * math.pi * zero_hz)) / (1 + s / (2 * math.pi * pole_hz))


def second_order(f, f0_hz, q):
    s = 2j * math.pi * f
    w0 = 2 * math.pi * f0_hz
    return 1 / (1 + s / (q * w0) + (s / w0) ** 2)


def input_gain(p, f):
    return p["div_gain"] * first_order(f, p["div_fz_hz"], p["div_fp_hz"])


def pad_gain(p, f):
    return p["pad_gain"] * second_order(f, p["pad_f0_hz"], p["pad_q"])


def path_gain(p, path, f):
    return p[f"{path}_a1"] * second_order(f, p[f"{path}_f0_hz"], p[f"{path}_q"])


def differential_gain(p, f):
    return path_gain(p, "cg", f) - path_gain(p, "cs", f)


def latency(p, f):
    # Every registered stage adds one step
    return cmath.exp(-2j * math.pi * f * p["dt_s"])


def phasors(result, p, f, periods=20):
    t = result["step"] * p["dt_s"]
    start = tone.window(t, 1 / f, periods)
    values = {name: tone.phasor(t[start:], result[name][start:], f)
              for name in ("emf", "pin", "rfin", "outp", "outn")}
    values["diff"] = values["outp"] - values["outn"]
    return values


def check_gain(label, measured, expected, tolerance_db=0.01):
    error = 20 * math.log10(abs(measured) / abs(expected))
    print(f"{label}: {20 * math.log10(abs(measured)):.5f} dB, "
          f"{20 * math.log10(abs(expected)):.5f} dB expected, error {error:+.2e} dB")
    assert abs(error) < tolerance_db, f"{label} is off by {error:+.4f} dB"


def check_phase(label, measured, expected, tolerance_deg=0.1):
    error = math.degrees(cmath.phase(measured / expected))
    print(f"{label}: phase error {error:+.2e} degrees")
    assert abs(error) < tolerance_deg, f"{label} phase is off by {error:+.4f} degrees"


def reference_noise(seed, count, sigma):
    """xorshift64* with Box-Muller, one Gaussian from two draws."""
    state = seed
    values = []
    for _ in range(count):
        uniforms = []
        for _ in range(2):
            state ^= state >> 12
            state ^= (state << 25) & MASK
            state ^= state >> 27
            word = (state * 0x2545F4914F6CDD1D) & MASK
            uniforms.append(((word >> 11) + 1) * 2.0 ** -53)
        values.append(sigma * math.sqrt(-2.0 * math.log(uniforms[0]))
                      * math.cos(2.0 * math.pi * uniforms[1]))
    return np.array(values)


@pytest.mark.parametrize("simulator", SIMULATORS)
def test_gain_at_500_mhz_matches_the_equations(simulator, tmp_path):
    p = params()
    measured = phasors(model_sim.run(simulator, p, tmp_path, "gain"), p, FREQ)
    step = latency(p, FREQ)

    # Compare each ratio with the continuous-time equations, one step late
    checks = [
        ("pin/emf", measured["pin"] / measured["emf"], input_gain(p, FREQ)),
        ("rfin/pin", measured["rfin"] / measured["pin"], pad_gain(p, FREQ)),
        ("outp/pin", measured["outp"] / measured["pin"], path_gain(p, "cg", FREQ)),
        ("outn/pin", measured["outn"] / measured["pin"], path_gain(p, "cs", FREQ)),
        ("(outp - outn)/pin", measured["diff"] / measured["pin"], differential_gain(p, FREQ)),
    ]
    for label, ratio, expected in checks:
        check_gain(f"{simulator} {label}", ratio, expected * step)
        check_phase(f"{simulator} {label}", ratio, expected * step)


def test_gain_at_10_mhz_is_the_dc_gain(tmp_path):
    f = 10e6
    p = params(steps=30000, tone1_hz=f)
    measured = phasors(model_sim.run("verilator", p, tmp_path, "low"), p, f, periods=2)

    # Compare with the gains at DC, which the equations at 10 MHz miss by under 0.001 dB
    check_gain("pin/emf at 10 MHz", measured["pin"] / measured["emf"], p["div_gain"])
    check_gain("rfin/pin at 10 MHz", measured["rfin"] / measured["pin"], p["pad_gain"])
    check_gain("(outp - outn)/pin at 10 MHz", measured["diff"] / measured["pin"],
               p["cg_a1"] - p["cs_a1"])


@pytest.mark.parametrize("simulator", SIMULATORS)
def test_halving_the_step_keeps_the_gain(simulator, tmp_path):
    gains = []
    for dt_s, steps in ((10e-12, 6000), (5e-12, 12000)):
        p = params(dt_s=dt_s, steps=steps)
        measured = phasors(model_sim.run(simulator, p, tmp_path, f"step_{dt_s:g}"), p, FREQ)
        gains.append(20 * math.log10(abs(measured["diff"] / measured["emf"])))

    change = gains[1] - gains[0]
    print(f"{simulator} differential gain at 500 MHz: {gains[0]:.6f} dB at 10 ps, "
          f"{gains[1]:.6f} dB at 5 ps, change {change:+.2e} dB")
    assert abs(change) < 0.02


def test_same_seed_gives_the_same_file_in_both_simulators(tmp_path):
    p = params(steps=4000, seed=12345, noise_v2_hz=1e-18, tone2_v=0.008,
               cg_a2=3.0, cg_a3=-20.0, cs_a2=-1.5, cs_a3=12.0)
    for simulator in SIMULATORS:
        model_sim.run(simulator, p, tmp_path, simulator)

    # Compare the files byte for byte
    verilator = (tmp_path / "verilator.out").read_bytes()
    icarus = (tmp_path / "icarus.out").read_bytes()
    assert verilator == icarus

    # Check that another seed draws another sequence
    first = model_sim.read_output(tmp_path / "verilator.out", p["steps"])
    other = model_sim.run("verilator", dict(p, seed=12346), tmp_path, "other_seed")
    differing = np.mean(first["emf"] != other["emf"])
    print(f"another seed changes {100 * differing:.2f} % of the emf samples")
    assert differing > 0.99


@pytest.mark.parametrize("simulator", SIMULATORS)
@pytest.mark.parametrize("seed", [7, 2 ** 60 + 1])
def test_noise_follows_xorshift64_star_and_box_muller(simulator, seed, tmp_path):
    p = params(steps=1000, seed=seed, **QUIET)
    result = model_sim.run(simulator, p, tmp_path, "sequence")

    # Compare with the reference generator to the 13 digits written
    sigma = math.sqrt(p["noise_v2_hz"] / p["dt_s"] / 2)
    expected = reference_noise(p["seed"], p["steps"], sigma)
    np.testing.assert_allclose(result["emf"], expected, rtol=1e-11, atol=0)


@pytest.mark.parametrize("dt_s", [10e-12, 100e-12])
def test_noise_variance_at_the_pin(dt_s, tmp_path):
    p = params(dt_s=dt_s, steps=2 ** 16 + 1, seed=3, **QUIET)
    result = model_sim.run("verilator", p, tmp_path, "variance")

    # Skip the first pin sample, which is the state before the first step
    variance = np.var(result["pin"][1:])
    expected = p["noise_v2_hz"] / (2 * dt_s)
    print(f"pin variance at {dt_s:g} s: {variance:.4e} V^2, {expected:.4e} V^2 expected, "
          f"ratio {variance / expected:.4f}")
    assert variance == pytest.approx(expected, rel=0.03)


def test_noise_density_near_500_mhz(tmp_path):
    p = params(dt_s=100e-12, steps=2 ** 16 + 1, seed=5, **QUIET)
    result = model_sim.run("verilator", p, tmp_path, "density")

    # Average the one-sided density over 400 to 600 MHz
    frequency, density = signal.welch(result["pin"][1:], fs=1 / p["dt_s"], nperseg=2048)
    band = (frequency >= 400e6) & (frequency <= 600e6)
    measured = float(np.mean(density[band]))
    print(f"pin density near 500 MHz: {measured:.4e} V^2/Hz over {np.sum(band)} bins, "
          f"ratio {measured / p['noise_v2_hz']:.4f}")
    assert measured == pytest.approx(p["noise_v2_hz"], rel=0.10)


def test_two_tone_products_match_a2_and_a3(tmp_path):
    f1, f2 = 450e6, 550e6
    p = params(steps=10000, tone1_hz=f1, tone1_v=0.02, tone2_hz=f2, tone2_v=0.015,
               cg_a2=3.0, cg_a3=-20.0, cs_a2=-1.5, cs_a3=12.0)
    result = model_sim.run("verilator", p, tmp_path, "two_tone")

    # Fit every product up to third order over whole periods of 50 MHz
    t = result["step"] * p["dt_s"]
    start = tone.window(t, 1 / 50e6, 3)
    frequencies = [100e6, 350e6, 450e6, 550e6, 650e6, 900e6, 1000e6, 1100e6,
                   1350e6, 1450e6, 1550e6, 1650e6]

    # Tone amplitudes at the pin, where the polynomial acts
    amplitude1 = p["tone1_v"] * abs(input_gain(p, f1))
    amplitude2 = p["tone2_v"] * abs(input_gain(p, f2))

    for path, column in (("cg", "outp"), ("cs", "outn")):
        _, amplitudes = tone.fit(t[start:], result[column][start:], frequencies)
        section = {f: abs(second_order(f, p[f"{path}_f0_hz"], p[f"{path}_q"])) for f in frequencies}
        second = abs(p[f"{path}_a2"]) * amplitude1 * amplitude2 * section[100e6]
        third = 0.75 * abs(p[f"{path}_a3"]) * amplitude1 ** 2 * amplitude2 * section[350e6]
        measured_second = abs(amplitudes[frequencies.index(100e6)])
        measured_third = abs(amplitudes[frequencies.index(350e6)])
        print(f"{column} at 100 MHz: {measured_second:.5e} V, {second:.5e} V expected; "
              f"at 350 MHz: {measured_third:.5e} V, {third:.5e} V expected")
        assert measured_second == pytest.approx(second, rel=0.01)
        assert measured_third == pytest.approx(third, rel=0.01)


WRONG_A1 = {
    "cg_a1 doubled": {"cg_a1": 2 * BASE["cg_a1"]},
    "cs_a1 doubled": {"cs_a1": 2 * BASE["cs_a1"]},
    "cg_a1 sign swapped": {"cg_a1": -BASE["cg_a1"]},
    "cs_a1 sign swapped": {"cs_a1": -BASE["cs_a1"]},
}


@pytest.fixture(scope="module")
def differential_ratio(tmp_path_factory):
    p = params()
    result = model_sim.run("verilator", p, tmp_path_factory.mktemp("model_gain"), "gain")
    measured = phasors(result, p, FREQ)
    return measured["diff"] / measured["pin"]


def test_gain_check_passes_on_the_right_a1(differential_ratio):
    check_gain("(outp - outn)/pin", differential_ratio, differential_gain(params(), FREQ))


@pytest.mark.parametrize("label", WRONG_A1)
def test_gain_check_catches_a_wrong_a1(label, differential_ratio):
    wrong = params(**WRONG_A1[label])

    # Expect the check to fail against the model that still runs the right a1
    with pytest.raises(AssertionError, match="off by"):
        check_gain(f"(outp - outn)/pin against {label}", differential_ratio,
                   differential_gain(wrong, FREQ))


@pytest.mark.parametrize("simulator", SIMULATORS)
def test_missing_parameter_file_fails(simulator, tmp_path):
    with pytest.raises(MeasureError, match=r"(?s)exited with code [1-9].*cannot open the parameter file"):
        model_sim.simulate(simulator, tmp_path / "absent.params", tmp_path / "absent.out")


@pytest.mark.parametrize("simulator", SIMULATORS)
@pytest.mark.parametrize("plusarg, message", [("+params", "no parameter file"),
                                              ("+out", "no output file")])
def test_missing_plusarg_fails(simulator, plusarg, message, tmp_path):
    path = tmp_path / "plusarg.params"
    model_sim.write_params(path, params())
    plusargs = {"+params": f"+params={path}", "+out": f"+out={tmp_path / 'plusarg.out'}"}
    del plusargs[plusarg]

    result = subprocess.run(model_sim.command(simulator, list(plusargs.values())),
                            capture_output=True, text=True, check=False)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr


EDITS = {
    "garbled value": ("tone1_v 0.01\n", "tone1_v 0.0x1\n", "cannot read the value of tone1_v"),
    "text for a value": ("tone1_v 0.01\n", "tone1_v abc\n", "no number for tone1_v"),
    "wrong name": ("pad_q 1.2\n", "pad_Q 1.2\n", "expected parameter pad_q"),
    "missing line": ("cs_q 0.5\n", "", "missing parameter cs_q"),
    "extra line": ("cs_q 0.5\n", "cs_q 0.5\ncs_gain 1.0\n", "extra line after cs_q"),
    "fractional steps": ("steps 6000\n", "steps 6000.5\n", "steps must be a whole number"),
}


@pytest.mark.parametrize("simulator", SIMULATORS)
@pytest.mark.parametrize("label", EDITS)
def test_bad_parameter_file_fails(simulator, label, tmp_path):
    original, replacement, message = EDITS[label]
    path = tmp_path / "edited.params"
    model_sim.write_params(path, params())
    text = path.read_text()
    assert original in text
    path.write_text(text.replace(original, replacement))

    with pytest.raises(MeasureError, match=rf"(?s)exited with code [1-9].*{message}"):
        model_sim.simulate(simulator, path, tmp_path / "edited.out")
    assert not (tmp_path / "edited.out").exists()


OUT_OF_RANGE = {
    "dt_s": (0.0, "dt_s = 0 must be positive"),
    "steps": (0, "steps = 0 must be at least 1"),
    "seed": (0, "seed = 0 must be at least 1"),
    "noise_v2_hz": (-1e-18, "noise_v2_hz = -1e-18 must not be negative"),
    "tone1_hz": (0.0, "tone1_hz = 0 Hz is outside"),
    "cs_f0_hz": (50e9, r"cs_f0_hz = 5e\+10 Hz is outside"),
    "pad_q": (0.0, "pad_q = 0 must be positive"),
    "cg_q": (-0.7, "cg_q = -0.7 must be positive"),
}


@pytest.mark.parametrize("simulator", SIMULATORS)
@pytest.mark.parametrize("name", OUT_OF_RANGE)
def test_parameter_out_of_range_fails(simulator, name, tmp_path):
    value, message = OUT_OF_RANGE[name]
    with pytest.raises(MeasureError, match=rf"(?s)exited with code [1-9].*{message}"):
        model_sim.run(simulator, params(**{name: value}), tmp_path, "range")


@pytest.mark.parametrize("simulator, build", [("verilator", "VERILATOR_BINARY"),
                                              ("icarus", "ICARUS_IMAGE")])
def test_missing_build_fails(simulator, build, tmp_path, monkeypatch):
    monkeypatch.setattr(model_sim, build, tmp_path / "absent")
    with pytest.raises(MeasureError, match=r"no .* build of the model .*\(run make model\)"):
        model_sim.run(simulator, params(), tmp_path, "no_build")


def test_stale_build_fails(tmp_path, monkeypatch):
    sources = tmp_path / "model"
    sources.mkdir()
    source = sources / "aitenna_model.sv"
    source.write_text("")
    later = model_sim.VERILATOR_BINARY.stat().st_mtime + 60
    os.utime(source, (later, later))
    monkeypatch.setattr(model_sim, "SOURCES", sources)

    with pytest.raises(MeasureError, match=r"is older than .*\(run make model\)"):
        model_sim.run("verilator", params(), tmp_path, "stale")


def test_unknown_simulator_fails(tmp_path):
    with pytest.raises(MeasureError, match="unknown simulator"):
        model_sim.run("xcelium", params(), tmp_path, "unknown")


@pytest.mark.parametrize("change, message", [
    ({"pad_q": None}, "missing model parameters: pad_q"),
    ({"pad_r": 1.0}, "unknown model parameters: pad_r"),
    ({"cg_a3": float("nan")}, "cg_a3 is nan"),
    ({"tone1_v": float("inf")}, "tone1_v is inf"),
    ({"seed": 2.5}, "seed is 2.5, not a whole number"),
    ({"div_gain": "half"}, "div_gain is 'half', not a number"),
])
def test_write_params_refuses_bad_values(change, message, tmp_path):
    values = params(**change)
    values = {name: value for name, value in values.items() if value is not None}
    with pytest.raises(MeasureError, match=message):
        model_sim.write_params(tmp_path / "bad.params", values)


def test_write_params_keeps_the_order_and_every_digit(tmp_path):
    path = tmp_path / "order.params"
    model_sim.write_params(path, params(dt_s=1 / 3 * 1e-11))
    lines = path.read_text().splitlines()

    assert [line.split()[0] for line in lines] == list(model_sim.PARAMETERS)
    assert float(lines[0].split()[1]) == 1 / 3 * 1e-11
    assert lines[1] == "steps 6000"


def test_write_params_keeps_a_large_seed_whole(tmp_path):
    path = tmp_path / "seed.params"
    model_sim.write_params(path, params(seed=2 ** 60 + 1))

    assert path.read_text().splitlines()[2] == f"seed {2 ** 60 + 1}"


HEADER = "step emf pin rfin outp outn\n"


@pytest.mark.parametrize("text, message", [
    ("", "header must read"),
    (HEADER + "0 0 0 0 0 0\n", "1 steps, 2 expected"),
    (HEADER + "0 0 0 0 0 0\n1 0 0 0 0\n", "5 values, 6 expected"),
    (HEADER + "0 0 0 0 0 0\n1 0 0 x 0 0\n", ":3: values that are not numbers"),
    (HEADER + "0 0 0 0 0 0\n1 0 nan 0 0 0\n", ":3: value that is not finite"),
    (HEADER + "0 0 0 0 0 0\n2 0 0 0 0 0\n", "steps do not count 0 to 1"),
])
def test_read_output_refuses_bad_files(text, message, tmp_path):
    path = tmp_path / "bad.out"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        model_sim.read_output(path, 2)


def test_read_output_of_a_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        model_sim.read_output(tmp_path / "absent.out", 2)
