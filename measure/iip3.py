"""Two-tone third-order intercept."""

import argparse
import math
import sys

import numpy as np

from measure import MeasureError, emit, fail, progress, wrdata
from measure.tone import fit

F1 = 450e6
F2 = 550e6
IM3_LOW = 2 * F1 - F2
IM3_HIGH = 2 * F2 - F1
COMMON = 50e6
SOURCE_OHMS = 50.0
SLOPE_RANGE = (2.5, 3.5)

# Pair each product with the fundamental next to it
NEIGHBOUR = {IM3_LOW: F1, IM3_HIGH: F2}


def available_dbm(amplitude, rs=SOURCE_OHMS):
    """Available power of one tone of EMF amplitude `amplitude` from a source of rs."""
    if amplitude <= 0:
        raise MeasureError(f"tone amplitude {amplitude} V must be positive")
    return 10 * math.log10(amplitude ** 2 / (8 * rs) / 1e-3)


def check_uniform(t, tolerance=1e-3):
    t = np.asarray(t, dtype=float)
    if t.size < 2:
        raise MeasureError("fewer than 2 time points")
    steps = np.diff(t)
    step = (t[-1] - t[0]) / (t.size - 1)
    if step <= 0 or np.max(np.abs(steps - step)) > tolerance * step:
        raise MeasureError(
            f"time steps range from {steps.min():.6g} to {steps.max():.6g} s, not uniform within "
            f"{tolerance:g} (run linearize before wrdata, and set numdgt for long runs)")
    return step


def tones(t, y, periods=4):
    """Output amplitudes at both fundamentals and both IM3 products, keyed by frequency."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.shape != y.shape:
        raise MeasureError("time and signal differ in length")
    step = check_uniform(t)
    if periods < 1:
        raise MeasureError(f"{periods} periods cannot be fitted")

    # Check the window and the sampling
    count = int(round(periods / COMMON / step))
    if count > t.size:
        raise MeasureError(
            f"run of {t[-1] - t[0]:.6g} s is shorter than {periods} periods of {1 / COMMON:.6g} s")
    if step >= 1 / (2 * IM3_HIGH):
        raise MeasureError(f"time step {step:.6g} s is too coarse for {IM3_HIGH:.6g} Hz")

    frequencies = [F1, F2, IM3_LOW, IM3_HIGH]
    _, amplitudes = fit(t[-count:], y[-count:], frequencies)
    return dict(zip(frequencies, np.abs(amplitudes)))


def _db(amplitude, label):
    if amplitude <= 0:
        raise MeasureError(f"no {label} in the output")
    return 20 * math.log10(amplitude)


def intercepts(levels, amplitude):
    """IIP3 in dBm for each IM3 product, keyed by its frequency."""
    power_in = available_dbm(amplitude)
    result = {}
    for product, fundamental in NEIGHBOUR.items():
        fundamental_db = _db(levels[fundamental], f"tone at {fundamental / 1e6:g} MHz")
        product_db = _db(levels[product], f"IM3 product at {product / 1e6:g} MHz")
        result[product] = power_in + (fundamental_db - product_db) / 2
    return result


def worst(values):
    """Frequency and value of the lower intercept."""
    product = min(values, key=values.get)
    return product, values[product]


def slopes(levels_low, amplitude_low, levels_high, amplitude_high):
    """dB of IM3 output per dB of input between the two levels, keyed by product frequency."""
    step_db = available_dbm(amplitude_high) - available_dbm(amplitude_low)
    if step_db <= 0:
        raise MeasureError(
            f"high level {amplitude_high} V must lie above low level {amplitude_low} V")
    return {
        product: (_db(levels_high[product], f"IM3 product at {product / 1e6:g} MHz")
                  - _db(levels_low[product], f"IM3 product at {product / 1e6:g} MHz")) / step_db
        for product in NEIGHBOUR}


def _level(path, amplitude, column, periods):
    data = wrdata.read(path)
    t = wrdata.column(data, "time")
    y = wrdata.column(data, column)
    levels = tones(t, y, periods)
    amplitudes = ", ".join(f"{value:.4g} V at {frequency / 1e6:g} MHz"
                           for frequency, value in levels.items())
    progress(f"{path}: {available_dbm(amplitude):.2f} dBm per tone in, {amplitudes} out")
    return levels


def parser():
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.iip3",
        description="IIP3 from two-tone transients at 450 and 550 MHz at two input levels.")
    parser.add_argument("--low", nargs=2, metavar=("FILE", "AMP"), required=True,
                        help="run and EMF amplitude per tone (V) at the low level")
    parser.add_argument("--high", nargs=2, metavar=("FILE", "AMP"), required=True,
                        help="run and EMF amplitude per tone (V) at the high level")
    parser.add_argument("--periods", type=int, default=4, help="periods of 20 ns fitted at the end")
    parser.add_argument("--column", default="vdiff", help="output column")
    return parser


def _amplitude(text):
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"amplitude '{text}' is not a number") from None


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        amplitude_low = _amplitude(args.low[1])
        amplitude_high = _amplitude(args.high[1])
        levels_low = _level(args.low[0], amplitude_low, args.column, args.periods)
        levels_high = _level(args.high[0], amplitude_high, args.column, args.periods)

        product, iip3 = worst(intercepts(levels_low, amplitude_low))
        _, iip3_high = worst(intercepts(levels_high, amplitude_high))

        # Take the slope of the product behind iip3_dbm, because that is the figure it validates
        slope = slopes(levels_low, amplitude_low, levels_high, amplitude_high)[product]
        progress(f"worse side {product / 1e6:g} MHz")

        emit("iip3_dbm", iip3)
        emit("iip3_high_dbm", iip3_high)
        emit("im3_slope", slope)
        if not SLOPE_RANGE[0] <= slope <= SLOPE_RANGE[1]:
            raise MeasureError(
                f"IM3 at {product / 1e6:g} MHz grows {slope:.3g} dB/dB, outside "
                f"{SLOPE_RANGE[0]} to {SLOPE_RANGE[1]}, so this is not a third-order intercept")
    except MeasureError as error:
        return fail(error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
