"""Supply current settling after an event."""

import argparse
import math
import sys

import numpy as np

from measure import MeasureError, emit, fail, progress, wrdata


def _check(t, current):
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.ndim != 1 or t.shape != current.shape or t.size < 2:
        raise MeasureError("time and current must be vectors of the same length, at least 2")
    if np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise MeasureError("time must not run backwards")
    return t, np.abs(current)


def _check_event(t, event):
    if not t[0] <= event < t[-1]:
        raise MeasureError(
            f"event at {event:.6g} s lies outside the run, {t[0]:.6g} to {t[-1]:.6g} s")


def final_value(t, current, fraction=0.02):
    """Mean magnitude over the last `fraction` of the run, or the last sample if that is shorter."""
    t, current = _check(t, current)
    tail = t >= t[-1] - fraction * (t[-1] - t[0])
    return float(np.mean(current[tail]))


def has_started(final, on, off=0.10):
    """True when the final current lies within `off` of the enabled operating current."""
    if on <= 0 or off <= 0:
        raise MeasureError(f"operating current {on} A and tolerance {off} must be positive")
    return abs(abs(final) - on) <= off * on


def settling_time(t, current, event, band=0.02):
    """Seconds from the event until the magnitude stays within `band` of its final value."""
    t, current = _check(t, current)
    _check_event(t, event)
    if band <= 0:
        raise MeasureError(f"band {band} must be positive")

    final = final_value(t, current)
    limit = band * abs(final)
    outside = np.abs(current - final) > limit
    outside[t < event] = False
    if not np.any(outside):
        return 0.0

    last = int(np.flatnonzero(outside)[-1])
    if last == t.size - 1:
        return math.inf

    # Interpolate to where the segment enters the band
    edge = final + limit if current[last] > final else final - limit
    share = (current[last] - edge) / (current[last] - current[last + 1])
    return float(t[last] + share * (t[last + 1] - t[last]) - event)


def settling_ns(t, current, event, on, band=0.02, off=0.10):
    """Figure in ns: the settling time, or the whole run when the current ends away from `on`."""
    t, current = _check(t, current)
    _check_event(t, event)
    if not has_started(final_value(t, current), on, off):
        return float(t[-1]) * 1e9

    # Count a current still outside the band at the end as the whole run, like a dead core
    seconds = settling_time(t, current, event, band)
    if math.isinf(seconds):
        return float(t[-1]) * 1e9
    return seconds * 1e9


def parser():
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.settle",
        description="Settling time of a supply current after an enable edge or supply ramp.")
    parser.add_argument("file", help="wrdata file with time and the supply current")
    parser.add_argument("--event", type=float, required=True, help="event time in s")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--on", type=float, help="enabled operating current in A")
    source.add_argument("--on-file", help="wrdata file whose --on-column holds the enabled current")
    parser.add_argument("--on-column", default="i_on", help="column of --on-file, last value taken")
    parser.add_argument("--band", type=float, default=0.02, help="settling band, relative")
    parser.add_argument("--off", type=float, default=0.10,
                        help="largest relative distance of the final current from --on")
    parser.add_argument("--column", default="i_supply", help="current column")
    parser.add_argument("--name", default="enable_ns", help="figure name")
    return parser


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        on = args.on
        if args.on_file is not None:
            on = float(abs(wrdata.column(wrdata.read(args.on_file, min_rows=1), args.on_column)[-1]))
        data = wrdata.read(args.file)
        t = wrdata.column(data, "time")
        current = wrdata.column(data, args.column)
        final = final_value(t, current)
        started = has_started(final, on, args.off)
        progress(f"{args.file}: {t.size} samples to {t[-1]:.6g} s, final {final:.6g} A "
                 f"against {on:.6g} A, {'started' if started else 'not started'}")
        emit(args.name, settling_ns(t, current, args.event, on, args.band, args.off))
    except MeasureError as error:
        return fail(error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
