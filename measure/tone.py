"""Single-tone gain from a transient."""

import argparse
import math
import sys

import numpy as np

from measure import MeasureError, emit, fail, progress, wrdata


def _check_waveform(t, y):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape:
        raise MeasureError("time and signal must be vectors of the same length")
    if t.size < 2 or np.any(np.diff(t) <= 0):
        raise MeasureError("time must rise strictly from sample to sample")
    return t, y


def window(t, period, periods):
    """Index of the first sample of the last whole `periods` periods."""
    t = np.asarray(t, dtype=float)
    if periods < 1 or period <= 0:
        raise MeasureError(f"cannot take {periods} periods of {period} s")
    span = periods * period
    step = float(np.median(np.diff(t)))

    # Check the run and the sampling
    if t[-1] - t[0] < span - 0.5 * step:
        raise MeasureError(
            f"run of {t[-1] - t[0]:.6g} s is shorter than {periods} periods ({span:.6g} s)")
    if step >= period / 2:
        raise MeasureError(f"time step {step:.6g} s cannot resolve a period of {period:.6g} s")

    # Start half a step inside the span so that a uniform grid gives exactly span / step samples
    return int(np.searchsorted(t, t[-1] - span + 0.5 * step))


def fit(t, y, frequencies):
    """Least-squares DC and complex amplitudes, y = dc + Re(sum c e^(j 2 pi f t))."""
    t, y = _check_waveform(t, y)
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    if t.size < 1 + 2 * frequencies.size:
        raise MeasureError(f"{t.size} samples cannot fit {frequencies.size} tones")

    # Build the basis relative to the last sample to keep the phases well conditioned
    phase = 2 * np.pi * np.outer(t - t[-1], frequencies)
    basis = np.column_stack([np.ones_like(t), np.cos(phase), np.sin(phase)])
    coefficients, _, rank, _ = np.linalg.lstsq(basis, y, rcond=None)
    if rank < basis.shape[1]:
        raise MeasureError("tones cannot be told apart over this window")

    # Refer the phases back to t = 0
    count = frequencies.size
    amplitudes = coefficients[1:1 + count] - 1j * coefficients[1 + count:]
    amplitudes = amplitudes * np.exp(-2j * np.pi * frequencies * t[-1])
    return coefficients[0], amplitudes


def phasor(t, y, f):
    """Complex amplitude of the tone at f over the samples given, y = Re(c e^(j 2 pi f t))."""
    return complex(fit(t, y, [f])[1][0])


def gain_db(t, vin, vout, f, periods=20):
    t, vin = _check_waveform(t, vin)
    t, vout = _check_waveform(t, vout)
    start = window(t, 1.0 / f, periods)

    amplitude_in = abs(phasor(t[start:], vin[start:], f))
    amplitude_out = abs(phasor(t[start:], vout[start:], f))
    if amplitude_in <= 1e-9 * max(np.max(np.abs(vin[start:])), 1e-30):
        raise MeasureError(f"input carries no tone at {f:.6g} Hz")
    if amplitude_out == 0:
        raise MeasureError(f"output carries no tone at {f:.6g} Hz")
    return 20 * math.log10(amplitude_out / amplitude_in)


def parser():
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.tone", description="Gain of a single tone in a transient.")
    parser.add_argument("file", help="wrdata file with a time column")
    parser.add_argument("--freq", type=float, default=500e6, help="tone frequency in Hz")
    parser.add_argument("--in", dest="input", default="v(pin)", help="input column")
    parser.add_argument("--out", help="output column (vdiff if no pair is given)")
    parser.add_argument("--out-p", help="positive output column of a pair")
    parser.add_argument("--out-n", help="negative output column of a pair")
    parser.add_argument("--periods", type=int, default=20, help="whole periods fitted at the end")
    parser.add_argument("--name", default="tran_gain_db", help="figure name")
    return parser


def main(argv=None):
    args = parser().parse_args(argv)
    pair = (args.out_p, args.out_n)
    if any(pair) and not all(pair):
        parser().error("--out-p and --out-n go together")
    if any(pair) and args.out:
        parser().error("give either --out or --out-p with --out-n")

    try:
        data = wrdata.read(args.file)
        t = wrdata.column(data, "time")
        vin = wrdata.column(data, args.input)
        if all(pair):
            vout = wrdata.column(data, args.out_p) - wrdata.column(data, args.out_n)
            label = f"{args.out_p} - {args.out_n}"
        else:
            label = args.out or "vdiff"
            vout = wrdata.column(data, label)
        progress(f"{args.file}: {t.size} samples to {t[-1]:.6g} s, "
                 f"fitting {label} over {args.periods} periods of {args.freq:.6g} Hz")
        emit(args.name, gain_db(t, vin, vout, args.freq, args.periods))
    except MeasureError as error:
        return fail(error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
