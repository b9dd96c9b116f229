"""Real-number model runs."""

import math
import os
import subprocess
from pathlib import Path

import numpy as np

from measure import MeasureError, progress

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ROOT / "model"
VERILATOR_BINARY = ROOT / "build" / "model" / "verilator" / "aitenna_model"
ICARUS_IMAGE = ROOT / "build" / "model" / "aitenna_model.vvp"

PARAMETERS = (
    "dt_s", "steps", "seed",
    "tone1_hz", "tone1_v", "tone2_hz", "tone2_v", "noise_v2_hz",
    "div_gain", "div_fz_hz", "div_fp_hz", "pad_gain", "pad_f0_hz", "pad_q",
    "cg_a1", "cg_a2", "cg_a3", "cg_f0_hz", "cg_q",
    "cs_a1", "cs_a2", "cs_a3", "cs_f0_hz", "cs_q",
)
WHOLE = ("steps", "seed")
COLUMNS = ("step", "emf", "pin", "rfin", "outp", "outn")
SIMULATORS = ("verilator", "icarus")


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _format(name, value):
    if isinstance(value, bool):
        raise MeasureError(f"{name} is {value!r}, not a number")
    if name in WHOLE and isinstance(value, (int, np.integer)):
        return str(int(value))
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is {value!r}, not a number") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} is {number}, not a finite number")
    if name in WHOLE:
        if number != int(number):
            raise MeasureError(f"{name} is {value!r}, not a whole number")
        return str(int(number))

    # Write the shortest text that reads back to the same double
    return repr(number)


def write_params(path, params):
    """Write the parameter file of one run, refusing a missing, extra or non-finite parameter."""
    missing = [name for name in PARAMETERS if name not in params]
    extra = sorted(set(params) - set(PARAMETERS))
    if missing:
        raise MeasureError(f"missing model parameters: {' '.join(missing)}")
    if extra:
        raise MeasureError(f"unknown model parameters: {' '.join(extra)}")

    lines = [f"{name} {_format(name, params[name])}\n" for name in PARAMETERS]
    with open(path, "w", encoding="utf-8") as stream:
        stream.writelines(lines)


def _build(simulator):
    if simulator == "verilator":
        build = VERILATOR_BINARY
    elif simulator == "icarus":
        build = ICARUS_IMAGE
    else:
        raise MeasureError(f"unknown simulator {simulator!r}, use one of {', '.join(SIMULATORS)}")

    # Refuse a stale build, because it would run other code than model/ holds
    if not build.is_file():
        raise MeasureError(f"no {simulator} build of the model at {build} (run make model)")
    built = build.stat().st_mtime
    for source in sorted(Path(SOURCES).glob("*.sv")):
        if source.stat().st_mtime > built:
            raise MeasureError(f"{build} is older than {source} (run make model)")
    return build


def command(simulator, plusargs):
    """Command line that runs the model build of one simulator."""
    build = _build(simulator)
    if simulator == "verilator":
        return [str(build), *plusargs]
    return ["vvp", "-n", str(build), *plusargs]


def simulate(simulator, params_path, out_path):
    """Run the model on a parameter file that is already written."""
    plusargs = [f"+params={os.path.abspath(params_path)}", f"+out={os.path.abspath(out_path)}"]
    command_line = command(simulator, plusargs)
    try:
        result = subprocess.run(command_line, capture_output=True, text=True, check=False)
    except OSError as error:
        raise MeasureError(f"cannot start {command_line[0]}: {error}") from None
    if result.returncode != 0:
        output = (result.stdout + result.stderr).strip()
        raise MeasureError(f"{simulator} run of {params_path} exited with code "
                           f"{result.returncode}:\n{output}")


def read_output(path, steps):
    """Columns of a model output file that must hold exactly `steps` steps."""
    path = os.fspath(path)
    try:
        with open(path, encoding="utf-8") as stream:
            lines = stream.read().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None

    # Check the header and the length
    if not lines or lines[0].split() != list(COLUMNS):
        raise MeasureError(f"{path}:1: header must read: {' '.join(COLUMNS)}")
    rows = [line.split() for line in lines[1:]]
    if len(rows) != steps:
        raise MeasureError(f"{path}: {len(rows)} steps, {steps} expected")

    # Parse the values
    for number, fields in enumerate(rows, start=2):
        if len(fields) != len(COLUMNS):
            raise MeasureError(f"{path}:{number}: {len(fields)} values, {len(COLUMNS)} expected")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        number = next((number for number, fields in enumerate(rows, start=2)
                       if not all(_is_number(field) for field in fields)), "")
        raise MeasureError(f"{path}:{number}: values that are not numbers") from None
    finite = np.isfinite(table).all(axis=1)
    if not finite.all():
        number = int(np.argmin(finite)) + 2
        raise MeasureError(f"{path}:{number}: value that is not finite")
    if not np.array_equal(table[:, 0], np.arange(steps)):
        raise MeasureError(f"{path}: steps do not count 0 to {steps - 1}")

    columns = {name: table[:, index] for index, name in enumerate(COLUMNS)}
    columns["step"] = columns["step"].astype(np.int64)
    return columns


def run(simulator, params, folder, name):
    """Run the model and return its columns; the files are folder/name.params and folder/name.out."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    params_path = folder / f"{name}.params"
    out_path = folder / f"{name}.out"

    write_params(params_path, params)
    if out_path.exists():
        out_path.unlink()

    progress(f"{simulator}: {name}, {int(params['steps'])} steps of {float(params['dt_s']):.6g} s")
    simulate(simulator, params_path, out_path)
    return read_output(out_path, int(params["steps"]))
