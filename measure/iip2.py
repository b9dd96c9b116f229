"""Two-tone second-order intercept, from the difference or the sum product of any tone pair."""

import argparse
import math
import sys
from fractions import Fraction

import numpy as np

from measure import MeasureError, emit, fail, progress, wrdata
from measure import model_fit

SLOPE_RANGE = (1.8, 2.2)

# Highest order of the products fitted together with the tones, so none leaks into another
FIT_ORDER = 4


def grid_hz(f1, f2):
    """Largest frequency of which both tones are whole multiples (to 1 Hz); one period is a window."""
    ratio = Fraction(round(f1), round(f2))
    grid = round(f1) / ratio.numerator
    if not math.isclose(grid * ratio.denominator, f2, rel_tol=1e-12):
        raise MeasureError(f"tones {f1:g} and {f2:g} Hz have no common grid")
    return grid


def products(f1, f2, order=FIT_ORDER):
    """Every positive m f1 + n f2 up to the order, the tones first."""
    found = {f1, f2}
    for m in range(-order, order + 1):
        for n in range(-order, order + 1):
            if 0 < abs(m) + abs(n) <= order and m * f1 + n * f2 > 0:
                found.add(m * f1 + n * f2)
    rest = sorted(found - {f1, f2})
    return [f1, f2] + rest


def levels(path, f1=model_fit.F1, f2=model_fit.F2, product="difference", column="vdiff"):
    """Output amplitudes of the tone at f1 and the second-order product over the last whole period
    of the tones' common grid."""
    window = 1 / grid_hz(f1, f2)
    table = wrdata.read(path)
    t = wrdata.column(table, "time")
    y = wrdata.column(table, column)
    if t[-1] - t[0] < window:
        raise MeasureError(f"{path}: run of {t[-1] - t[0]:.4g} s is shorter than {window:g} s")
    inside = t >= t[-1] - window * (1 + 1e-9)
    im2 = {"difference": abs(f2 - f1), "sum": f1 + f2}[product]
    frequencies = products(f1, f2)
    values = dict(zip(frequencies, np.abs(model_fit.phasors(t[inside], y[inside], frequencies))))
    return values[f1], values[im2]


def report(amplitude_low, low, amplitude_high, high, slope_range=SLOPE_RANGE, suffix=""):
    """Print IIP2 at both levels and the IM2 slope between them, and refuse a wrong slope.

    low and high are the (tone, product) output amplitudes at EMF amplitudes of one tone. A suffix
    names a second tone pair's figures (iip2_fm_dbm for "fm").
    """
    tag = f"_{suffix}" if suffix else ""
    step_db = model_fit.available_dbm(amplitude_high) - model_fit.available_dbm(amplitude_low)
    if step_db <= 0:
        raise MeasureError("the high level must lie above the low level")
    slope = 20 * math.log10(high[1] / low[1]) / step_db
    progress(f"IM2 {low[1]:.4g} and {high[1]:.4g} V, slope {slope:.3f} dB/dB")

    emit(f"iip2{tag}_dbm", model_fit.intercept_dbm(amplitude_low, *low, 2))
    emit(f"iip2{tag}_high_dbm", model_fit.intercept_dbm(amplitude_high, *high, 2))
    emit(f"im2{tag}_slope", slope)
    if not slope_range[0] <= slope <= slope_range[1]:
        raise MeasureError(f"IM2 grows {slope:.3g} dB/dB, outside {slope_range[0]} to "
                           f"{slope_range[1]}, so this is not a second-order intercept")


def parser():
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.iip2",
        description="IIP2 from two-tone transients at two input levels.")
    parser.add_argument("--low", nargs=2, metavar=("FILE", "AMP"), required=True,
                        help="run and EMF amplitude per tone (V) at the low level")
    parser.add_argument("--high", nargs=2, metavar=("FILE", "AMP"), required=True,
                        help="run and EMF amplitude per tone (V) at the high level")
    parser.add_argument("--tones", nargs=2, type=float, metavar=("F1", "F2"),
                        default=(model_fit.F1, model_fit.F2),
                        help="tone frequencies in Hz (default 450 and 550 MHz)")
    parser.add_argument("--product", choices=("difference", "sum"), default="difference",
                        help="second-order product read (default the difference)")
    parser.add_argument("--suffix", default="",
                        help="name of the tone pair in the printed figures, as in iip2_fm_dbm")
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
        f1, f2 = args.tones
        if not 0 < f1 < f2:
            raise MeasureError(f"tones {f1:g} and {f2:g} Hz must be positive and rising")
        read = [levels(name, f1, f2, args.product) for name in (args.low[0], args.high[0])]
        report(amplitudes[0], read[0], amplitudes[1], read[1], suffix=args.suffix)
    except MeasureError as error:
        return fail(error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
