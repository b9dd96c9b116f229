"""Two-tone second-order intercept."""

import argparse
import math
import sys

import numpy as np

from measure import MeasureError, emit, fail, progress, wrdata
from measure import model_fit

WINDOW = 20e-9
SLOPE_RANGE = (1.8, 2.2)


def levels(path, column="vdiff"):
    """Output amplitudes of the tone at 450 MHz and the product at 100 MHz over the last window."""
    table = wrdata.read(path)
    t = wrdata.column(table, "time")
    y = wrdata.column(table, column)
    if t[-1] - t[0] < WINDOW:
        raise MeasureError(f"{path}: run of {t[-1] - t[0]:.4g} s is shorter than {WINDOW:g} s")
    inside = t >= t[-1] - WINDOW * (1 + 1e-9)
    values = dict(zip(model_fit.PRODUCTS,
                      np.abs(model_fit.phasors(t[inside], y[inside], model_fit.PRODUCTS))))
    return values[model_fit.F1], values[model_fit.IM2]


def report(amplitude_low, low, amplitude_high, high, slope_range=SLOPE_RANGE):
    """Print IIP2 at both levels and the IM2 slope between them, and refuse a wrong slope.

    low and high are the (tone, product) output amplitudes at EMF amplitudes of one tone.
    """
    step_db = model_fit.available_dbm(amplitude_high) - model_fit.available_dbm(amplitude_low)
    if step_db <= 0:
        raise MeasureError("the high level must lie above the low level")
    slope = 20 * math.log10(high[1] / low[1]) / step_db
    progress(f"IM2 at 100 MHz {low[1]:.4g} and {high[1]:.4g} V, slope {slope:.3f} dB/dB")

    emit("iip2_dbm", model_fit.intercept_dbm(amplitude_low, *low, 2))
    emit("iip2_high_dbm", model_fit.intercept_dbm(amplitude_high, *high, 2))
    emit("im2_slope", slope)
    if not slope_range[0] <= slope <= slope_range[1]:
        raise MeasureError(f"IM2 grows {slope:.3g} dB/dB, outside {slope_range[0]} to "
                           f"{slope_range[1]}, so this is not a second-order intercept")


def parser():
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.iip2",
        description="IIP2 from two-tone transients at 450 and 550 MHz at two input levels.")
    parser.add_argument("--low", nargs=2, metavar=("FILE", "AMP"), required=True,
                        help="run and EMF amplitude per tone (V) at the low level")
    parser.add_argument("--high", nargs=2, metavar=("FILE", "AMP"), required=True,
                        help="run and EMF amplitude per tone (V) at the high level")
    return parser


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        amplitudes = []
        for text in (args.low[1], args.high[1]):
            try:
                amplitudes.append(float(text))
            except ValueError:
                raise MeasureError(f"amplitude '{text}' is not a number") from None
        report(amplitudes[0], levels(args.low[0]), amplitudes[1], levels(args.high[0]))
    except MeasureError as error:
        return fail(error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
