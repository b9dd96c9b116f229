"""Noise figure from ngspice noise spectra."""

import argparse
import math
import sys

import numpy as np

from measure import MeasureError, emit, fail, progress, wrdata

BOLTZMANN = 1.380649e-23
T0 = 290.0

# Log sweeps end a few ulp off their nominal stop (1.000000000000001e+09), so edges get this slack
EDGE = 1e-9


def noise_factor(inoise, rs=50.0, t0=T0):
    """F from input-referred noise density (V/sqrt(Hz)) with a noiseless source resistor."""
    if rs <= 0 or t0 <= 0:
        raise MeasureError(f"source resistance {rs} ohm and temperature {t0} K must be positive")
    inoise = np.asarray(inoise, dtype=float)
    if np.any(~np.isfinite(inoise)) or np.any(inoise < 0):
        raise MeasureError("input noise density must be finite and not negative")
    return 1.0 + inoise ** 2 / (4 * BOLTZMANN * t0 * rs)


def noise_figure_db(inoise, rs=50.0, t0=T0):
    return 10 * np.log10(noise_factor(inoise, rs, t0))


def _check_spectrum(freq, values):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=float)
    if freq.ndim != 1 or freq.shape != values.shape or freq.size < 2:
        raise MeasureError("frequency and values must be vectors of the same length, at least 2")
    if np.any(~np.isfinite(freq)) or np.any(~np.isfinite(values)):
        raise MeasureError("spectrum holds values that are not finite")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency must be positive and rise strictly")
    return freq, values


def worst_in_band(freq, values, f_lo, f_hi):
    """Highest value at the points from f_lo to f_hi, both edges included."""
    freq, values = _check_spectrum(freq, values)
    if not 0 < f_lo <= f_hi:
        raise MeasureError(f"band {f_lo:.6g} to {f_hi:.6g} Hz is empty")

    # Refuse a sweep that stops short of an edge, because the worst point often lies at one
    if freq[0] > f_lo * (1 + EDGE) or freq[-1] < f_hi * (1 - EDGE):
        raise MeasureError(
            f"data span {freq[0]:.6g} to {freq[-1]:.6g} Hz and miss part of the band "
            f"{f_lo:.6g} to {f_hi:.6g} Hz")

    inside = (freq >= f_lo * (1 - EDGE)) & (freq <= f_hi * (1 + EDGE))
    if not np.any(inside):
        raise MeasureError(f"no point lies in the band {f_lo:.6g} to {f_hi:.6g} Hz")
    return float(np.max(values[inside]))


def at_frequency(freq, values, f):
    """Value at f, interpolated linearly in log frequency."""
    freq, values = _check_spectrum(freq, values)
    if not freq[0] * (1 - EDGE) <= f <= freq[-1] * (1 + EDGE):
        raise MeasureError(f"{f:.6g} Hz lies outside the data, {freq[0]:.6g} to {freq[-1]:.6g} Hz")
    return float(np.interp(math.log(f), np.log(freq), values))


def _spectrum(path, column, rs):
    data = wrdata.read(path)
    freq = wrdata.column(data, "frequency")
    figure = noise_figure_db(wrdata.column(data, column), rs)
    progress(f"{path}: {freq.size} points from {freq[0]:.6g} to {freq[-1]:.6g} Hz")
    return freq, figure


def parser():
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.noise",
        description="Noise figure from an input-referred noise spectrum, source noise at 290 K.")
    parser.add_argument("file", help="wrdata file with frequency and inoise_spectrum")
    parser.add_argument("--band", nargs=2, type=float, default=[150e6, 1e9],
                        metavar=("F_LO", "F_HI"), help="band for the worst figure in Hz")
    parser.add_argument("--spot", type=float, default=500e6, help="spot frequency in Hz")
    parser.add_argument("--rs", type=float, default=50.0, help="source resistance in ohm")
    parser.add_argument("--prefix", default="nf", help="prefix of the figure names")
    parser.add_argument("--column", default="inoise_spectrum", help="noise density column")
    parser.add_argument("--baseline", help="baseline spectrum to compare at the spot")
    return parser


def main(argv=None):
    args = parser().parse_args(argv)
    spot = round(args.spot / 1e6)
    try:
        freq, figure = _spectrum(args.file, args.column, args.rs)
        worst = worst_in_band(freq, figure, *args.band)
        at_spot = at_frequency(freq, figure, args.spot)
        figures = [(f"{args.prefix}_max_db", worst), (f"{args.prefix}_{spot}_db", at_spot)]

        if args.baseline:
            freq, figure = _spectrum(args.baseline, args.column, args.rs)
            baseline = at_frequency(freq, figure, args.spot)
            figures += [(f"{args.prefix}_baseline_{spot}_db", baseline),
                        (f"{args.prefix}_improvement_db", baseline - at_spot)]

        for name, value in figures:
            emit(name, value)
    except MeasureError as error:
        return fail(error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
