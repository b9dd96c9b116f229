"""Aitenna measurements."""

import math
import os
import sys

# Hold BLAS to one thread before numpy loads, because benches run one worker per corner in parallel
for _variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_variable, "1")


class MeasureError(Exception):
    """A waveform or spectrum that cannot give the figure asked for."""


def progress(message):
    print(message, file=sys.stderr, flush=True)


def emit(name, value):
    # Refuse a figure that is not a number, because a nan or inf line would read as a result
    if not math.isfinite(value):
        raise MeasureError(f"{name} is {value}, not a finite number")
    print("%s = %.6g" % (name, value), flush=True)


def fail(error):
    print(f"error: {error}", file=sys.stderr, flush=True)
    return 1
