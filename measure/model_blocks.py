"""Block runs of the core and the model's parameters from them."""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from measure import MeasureError, progress, wrdata
from measure import iip2, model_fit, model_sim

ROOT = Path(__file__).resolve().parents[1]
CORE = "benches/model_core.spice"

# EMF per tone of the two-tone runs, 6 dB apart and well below compression
LEVELS = (25e-3, 50e-3)

# Two-tone transient: 3 ns to settle, then five periods of the 100 MHz product
TRAN = "tran 20p 13n 0 20p"
WINDOW = 10e-9

AC = "ac dec 20 100e6 2e9"

# Largest angle off the real axis of the differential a2 (CG a2 less CS a2), on which the model's
# IIP2 rests: its quadrature part, which the model drops, may not exceed its in-phase part
A2_DIFF_ANGLE_LIMIT_DEG = 45

# Model runs: time step and steps to settle before a tone is read
MODEL_STEP = 10e-12
MODEL_SETTLE = 500
NODES = ("emf", "pin", "rfin", "outp", "outn")

OUTPUT_SETTINGS = """set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15"""

# An error line that ngspice prints while it still exits with 0
ERROR_LINE = re.compile(r"^(error|.*\bdoAnalyses:|.*simulation\(s\) aborted|.*singular matrix)",
                        re.IGNORECASE)


def environment():
    """Header, netlist and run folder that signoff hands a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"{' '.join(missing)} not set; run this bench through signoff")
    return tuple(Path(os.environ[name]) for name in names)


def ac_control(name):
    """Lines that run the AC sweep and write each node as real and imaginary columns."""
    columns = " ".join(f"{node}_re {node}_im" for node in NODES)
    lines = [f"save {' '.join(NODES)}", AC]
    for node in NODES:
        lines.append(f"let {node}_re = real(v({node}))")
        lines.append(f"let {node}_im = imag(v({node}))")
    lines.append(f"wrdata {name} {columns}")
    return "\n".join(lines)


def tran_control(runs):
    """Lines that run the two-tone transient at each (level, file), in the same run and sample."""
    lines = []
    for level, name in runs:
        if lines:
            lines += [f"alterparam tone={level:g}", "reset"]
        elif level != LEVELS[0]:
            raise MeasureError(f"the first level must be the deck's own, {LEVELS[0]:g} V")
        lines += ["save pin outp outn", TRAN, "linearize pin outp outn",
                  f"wrdata {name} v(pin) v(outp) v(outn)"]
    return "\n".join(lines)


def write_deck(path, title, includes, options, control):
    text = [title]
    text += [f".include {name}" for name in includes]
    text += [options, ".control", OUTPUT_SETTINGS, control, ".endc", ".end", ""]
    Path(path).write_text("\n".join(text))


def run_ngspice(deck, outputs):
    """Run one deck from the project's root and check that it wrote every output."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    for output in outputs:
        Path(output).unlink(missing_ok=True)

    progress(f"ngspice {deck.name}")
    with open(log, "w") as stream:
        code = subprocess.call(["ngspice", "-b", str(deck)], cwd=ROOT, stdout=stream,
                               stderr=subprocess.STDOUT)
    if code != 0:
        raise MeasureError(f"ngspice exited with {code} on {deck} (see {log})")
    with open(log, errors="replace") as stream:
        errors = [line.strip() for line in stream if ERROR_LINE.match(line.strip())]
    if errors:
        raise MeasureError(f"{deck}: {errors[0]} (see {log})")
    missing = [str(output) for output in outputs if not Path(output).is_file()]
    if missing:
        raise MeasureError(f"{deck} wrote no {missing[0]} (see {log})")


def read_ac(path):
    """Frequency and each node's complex voltage from an AC table."""
    table = wrdata.read(path)
    freq = wrdata.column(table, "frequency")
    nodes = {node: wrdata.column(table, f"{node}_re") + 1j * wrdata.column(table, f"{node}_im")
             for node in NODES}
    return freq, nodes


def read_tran(path):
    """Phasors of the pin and both outputs over the window at the end of a two-tone run."""
    table = wrdata.read(path)
    t = wrdata.column(table, "time")
    if t[-1] - t[0] < WINDOW:
        raise MeasureError(f"{path}: run of {t[-1] - t[0]:.4g} s is shorter than {WINDOW:g} s")
    inside = t >= t[-1] - WINDOW * (1 + 1e-9)
    result = {}
    for node in ("pin", "outp", "outn"):
        values = model_fit.phasors(t[inside], wrdata.column(table, f"v({node})")[inside],
                                   model_fit.PRODUCTS)
        result[node] = dict(zip(model_fit.PRODUCTS, values))
    return result


def fit_linear(freq, nodes):
    """Input network and each path's gain and poles from the AC run."""
    emf, pin, rfin = nodes["emf"], nodes["pin"], nodes["rfin"]
    if np.any(pin == 0) or np.any(emf == 0):
        raise MeasureError("the AC run left the source or the pin at zero")

    divider = model_fit.fit_first_order(freq, pin / emf)
    pad = model_fit.fit_two_pole(freq, rfin / pin)
    paths = {"cg": model_fit.fit_two_pole(freq, nodes["outp"] / pin),
             "cs": model_fit.fit_two_pole(freq, nodes["outn"] / pin)}
    if not (paths["cg"]["a1"] > 0 > paths["cs"]["a1"]):
        raise MeasureError(
            f"path gains {paths['cg']['a1']:.4g} (CG) and {paths['cs']['a1']:.4g} (CS) "
            "do not have the signs of a balun")
    return divider, pad, paths


def fit_polynomials(paths, levels):
    """a2 and a3 of each path against the pin, from the two-tone runs at each level.

    With one level the coefficients are that level's; with two they are taken to zero amplitude.
    Each keeps its in-phase part, with its largest angle off the real axis beside it. The
    differential a2 (CG less CS) keeps its largest angle too, under "diff".
    """
    result = {}
    found = {}
    for path, output in (("cg", "outp"), ("cs", "outn")):
        found[path] = [model_fit.polynomial(tones["pin"], tones[output], paths[path]["f0_hz"],
                                            paths[path]["q"]) for tones in levels.values()]
        coefficients = {}
        for name in ("a2", "a3"):
            parts = [model_fit.real_coefficient(item[name]) for item in found[path]]
            values = [value for value, _ in parts]
            if len(values) == 1:
                coefficients[name] = values[0]
            else:
                amplitudes = sorted(levels)
                coefficients[name] = model_fit.small_signal(values[0], values[1], *amplitudes)
            coefficients[f"{name}_angle_deg"] = max(angle for _, angle in parts)
        result[path] = coefficients

    result["diff"] = {"a2_angle_deg": max(
        judge_quadrature(cg["a2"], cs["a2"]) for cg, cs in zip(found["cg"], found["cs"]))}
    return result


def judge_quadrature(cg_a2, cs_a2):
    """Angle off the real axis of the differential a2, refused beyond A2_DIFF_ANGLE_LIMIT_DEG.

    The model holds each path's in-phase a2, and the differential output's second-order product
    is CG a2 less CS a2, so what the model drops there is the difference of the two quadrature
    parts. Each path's quadrature part is judged by that difference against the differential's
    in-phase part, not by its own angle: a path a2 near zero may lie at any angle.
    """
    diff = complex(cg_a2) - complex(cs_a2)
    _, angle = model_fit.real_coefficient(diff)
    if angle > A2_DIFF_ANGLE_LIMIT_DEG:
        raise MeasureError(
            f"the differential a2 (cg {complex(cg_a2):.4g} less cs {complex(cs_a2):.4g} per V) "
            f"lies {angle:.3g} degrees off the real axis, more than {A2_DIFF_ANGLE_LIMIT_DEG} "
            "degrees, so a polynomial without memory cannot hold the second-order product")
    return angle


def parameters(divider, pad, paths, polynomials, density_v2_hz):
    """Model parameters in the names that measure.model_sim writes."""
    result = {
        "noise_v2_hz": density_v2_hz,
        "div_gain": divider["gain"], "div_fz_hz": divider["fz_hz"], "div_fp_hz": divider["fp_hz"],
        "pad_gain": pad["a1"], "pad_f0_hz": pad["f0_hz"], "pad_q": pad["q"],
    }
    for path in ("cg", "cs"):
        result[f"{path}_a1"] = paths[path]["a1"]
        result[f"{path}_a2"] = polynomials[path]["a2"]
        result[f"{path}_a3"] = polynomials[path]["a3"]
        result[f"{path}_f0_hz"] = paths[path]["f0_hz"]
        result[f"{path}_q"] = paths[path]["q"]
    return result


def model_response(params, freq):
    """Continuous-time gains of the fitted model: pin over EMF and each path over the pin."""
    divider = params["div_gain"] * model_fit.first_order(freq, params["div_fz_hz"],
                                                         params["div_fp_hz"])
    cg = params["cg_a1"] * model_fit.second_order(freq, params["cg_f0_hz"], params["cg_q"])
    cs = params["cs_a1"] * model_fit.second_order(freq, params["cs_f0_hz"], params["cs_q"])
    return divider, cg, cs


def model_gain_db(simulator, params, frequency, folder, name, periods=20):
    """Gain from the pin of a 1 mV EMF tone through the model, read over whole periods."""
    count = int(round(periods / frequency / MODEL_STEP))
    run = model_sim.run(simulator, {**params, "dt_s": MODEL_STEP, "steps": MODEL_SETTLE + count,
                                    "seed": 1, "tone1_hz": frequency, "tone1_v": 1e-3,
                                    "tone2_hz": model_fit.F2, "tone2_v": 0, "noise_v2_hz": 0},
                        folder, name)
    t = run["step"][-count:] * MODEL_STEP
    out = model_fit.phasors(t, (run["outp"] - run["outn"])[-count:], [frequency])[0]
    pin = model_fit.phasors(t, run["pin"][-count:], [frequency])[0]
    return 20 * math.log10(abs(out / pin))


def model_two_tone(params, emf, folder, name, tones=(model_fit.F1, model_fit.F2),
                   product="difference"):
    """Differential output amplitudes of the lower tone and its second-order product in Verilator.

    The window is 80 ns, or one period of the tones' common grid where that is longer.
    """
    grid = iip2.grid_hz(*tones)
    periods = max(1, math.ceil(80e-9 * grid - 1e-9))
    steps = int(round(periods / grid / MODEL_STEP))
    run = model_sim.run("verilator", {**params, "dt_s": MODEL_STEP,
                                      "steps": MODEL_SETTLE + steps, "seed": 1,
                                      "tone1_hz": tones[0], "tone1_v": emf,
                                      "tone2_hz": tones[1], "tone2_v": emf, "noise_v2_hz": 0},
                        folder, name)
    t = run["step"][-steps:] * MODEL_STEP
    frequencies = iip2.products(*tones)
    values = model_fit.phasors(t, (run["outp"] - run["outn"])[-steps:], frequencies)
    amplitudes = dict(zip(frequencies, np.abs(values)))
    im2 = {"difference": abs(tones[1] - tones[0]), "sum": tones[0] + tones[1]}[product]
    return amplitudes[tones[0]], amplitudes[im2]
