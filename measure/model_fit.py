"""Model parameters from block runs of the core."""

import math

import numpy as np
from scipy.optimize import least_squares

from measure import MeasureError

BOLTZMANN = 1.380649e-23
T0 = 290.0

# Band of the fitted responses, a little beyond the specification's 0.15 to 1.0 GHz
FIT_BAND = (140e6, 1.05e9)

# Worst misfit in the band that a fitted response may keep
FIT_LIMIT_DB = 0.5

# Two-tone run of the core: tones, products and their common period
F1 = 450e6
F2 = 550e6
IM2 = F2 - F1
IM3_LOW = 2 * F1 - F2
IM3_HIGH = 2 * F2 - F1

# Every product to third order, and the fourth-order ones near the band, fitted together because a
# 10 ns window is whole periods of the even products only, so an unfitted odd one leaks into IM2
PRODUCTS = (IM2, IM3_LOW, F1, F2, IM3_HIGH, 2 * F1, F1 + F2, 2 * F2,
            3 * F1, 2 * F1 + F2, F1 + 2 * F2, 3 * F2,
            2 * IM2, 3 * F1 - F2, 3 * F2 - F1)


def first_order(freq, zero_hz, pole_hz):
    """S1 = (1 + s/wz) / (1 + s/wp), DC gain 1."""
    ratio = 1j * np.asarray(freq, dtype=float)
    return (1 + ratio / zero_hz) / (1 + ratio / pole_hz)


def second_order(freq, f0_hz, q):
    """S2 = 1 / (1 + s/(Q w0) + s^2/w0^2), DC gain 1."""
    ratio = 1j * np.asarray(freq, dtype=float) / f0_hz
    return 1 / (1 + ratio / q + ratio ** 2)


def _in_band(freq, response, band):
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq.ndim != 1 or freq.shape != response.shape:
        raise MeasureError("frequency and response must be vectors of the same length")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(response))):
        raise MeasureError("response holds values that are not finite")
    inside = (freq >= band[0]) & (freq <= band[1])
    if np.count_nonzero(inside) < 4:
        raise MeasureError(
            f"{np.count_nonzero(inside)} points from {band[0]:.4g} to {band[1]:.4g} Hz, "
            "at least 4 are needed")
    if np.any(response[inside] == 0):
        raise MeasureError("response is zero inside the band")
    return freq[inside], response[inside]


def _misfit_db(model, response):
    return float(np.max(np.abs(20 * np.log10(np.abs(model / response)))))


def _solve(residual, start, scale, bounds, label):
    result = least_squares(residual, start, x_scale=scale, bounds=bounds, max_nfev=2000)
    if not result.success:
        raise MeasureError(f"{label} fit did not converge: {result.message}")
    return result.x


def fit_two_pole(freq, response, band=FIT_BAND):
    """Signed gain a1, f0 and Q of a1 S2 fitted to a complex response over the band."""
    freq, response = _in_band(freq, response, band)

    # Start from the lowest point and a pair above the band
    gain = response[0].real
    if gain == 0:
        raise MeasureError("response has no real part at the bottom of the band")

    def residual(p):
        error = p[0] * second_order(freq, p[1], p[2]) / response - 1
        return np.concatenate([error.real, error.imag])

    a1, f0, q = _solve(residual, [gain, 3 * band[1], 0.7], [abs(gain), band[1], 1],
                       ([-np.inf, band[1] / 10, 0.05], [np.inf, 1e3 * band[1], 20]), "two-pole")
    misfit = _misfit_db(a1 * second_order(freq, f0, q), response)
    if misfit > FIT_LIMIT_DB:
        raise MeasureError(f"two-pole fit misses the response by {misfit:.3g} dB in the band")
    return {"a1": float(a1), "f0_hz": float(f0), "q": float(q), "misfit_db": misfit}


def fit_first_order(freq, response, band=FIT_BAND):
    """Gain, zero and pole of gain S1 fitted to a complex response over the band."""
    freq, response = _in_band(freq, response, band)

    def residual(p):
        error = p[0] * first_order(freq, p[1], p[2]) / response - 1
        return np.concatenate([error.real, error.imag])

    gain, zero, pole = _solve(residual, [abs(response[0]), 3 * band[1], 2 * band[1]],
                              [1, band[1], band[1]],
                              ([0, band[1] / 10, band[1] / 10], [np.inf, 1e3 * band[1], 1e3 * band[1]]),
                              "first-order")
    misfit = _misfit_db(gain * first_order(freq, zero, pole), response)
    if misfit > FIT_LIMIT_DB:
        raise MeasureError(f"first-order fit misses the response by {misfit:.3g} dB in the band")
    return {"gain": float(gain), "fz_hz": float(zero), "fp_hz": float(pole), "misfit_db": misfit}


def phasors(t, y, frequencies):
    """Complex amplitudes c with y = d0 + d1 t + Re(sum c e^(j 2 pi f t)).

    The ramp takes up the slow settling of the DC blocks and bias filters after the tones start.
    """
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    if t.ndim != 1 or t.shape != y.shape:
        raise MeasureError("time and signal must be vectors of the same length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise MeasureError("waveform holds values that are not finite")
    if t.size < 2 + 2 * frequencies.size or np.any(np.diff(t) <= 0):
        raise MeasureError(f"{t.size} samples in rising time cannot fit {frequencies.size} tones")
    if np.max(np.diff(t)) >= 1 / (2 * np.max(frequencies)):
        raise MeasureError(f"time step too coarse for {np.max(frequencies):.6g} Hz")

    # Fit relative to the last sample to keep the phases well conditioned
    shifted = t - t[-1]
    phase = 2 * np.pi * np.outer(shifted, frequencies)
    ramp = shifted / (t[-1] - t[0])
    basis = np.column_stack([np.ones_like(t), ramp, np.cos(phase), np.sin(phase)])
    coefficients, _, rank, _ = np.linalg.lstsq(basis, y, rcond=None)
    if rank < basis.shape[1]:
        raise MeasureError("tones cannot be told apart over this window")

    count = frequencies.size
    amplitudes = coefficients[2:2 + count] - 1j * coefficients[2 + count:]
    return amplitudes * np.exp(-2j * np.pi * frequencies * t[-1])


def polynomial(pin, out, f0_hz, q):
    """a1, a2 and a3 of one path against the pin from the two-tone phasors.

    With x = Re(P1 e^(j w1 t)) + Re(P2 e^(j w2 t)) at the pin, the polynomial a1 x + a2 x^2 + a3 x^3
    followed by S2 gives a2 P2 conj(P1) S2(f2 - f1) at the difference frequency and
    (3/4) a3 P1^2 conj(P2) S2(2 f1 - f2) at the lower third-order product. a1 comes from the
    fundamentals, so it holds the compression of the level used.
    """
    for name, table in (("pin", pin), ("out", out)):
        missing = [f for f in (F1, F2, IM2, IM3_LOW, IM3_HIGH) if f not in table]
        if missing:
            raise MeasureError(f"{name} has no phasor at {missing[0] / 1e6:g} MHz")
    p1, p2 = pin[F1], pin[F2]
    if abs(p1) == 0 or abs(p2) == 0:
        raise MeasureError("the pin carries no tone")

    a1 = np.mean([out[F1] / (p1 * second_order(F1, f0_hz, q)),
                  out[F2] / (p2 * second_order(F2, f0_hz, q))])
    a2 = out[IM2] / (p2 * np.conj(p1) * second_order(IM2, f0_hz, q))
    a3 = np.mean([out[IM3_LOW] / (0.75 * p1 ** 2 * np.conj(p2) * second_order(IM3_LOW, f0_hz, q)),
                  out[IM3_HIGH] / (0.75 * p2 ** 2 * np.conj(p1) * second_order(IM3_HIGH, f0_hz, q))])
    return {"a1": complex(a1), "a2": complex(a2), "a3": complex(a3)}


def real_coefficient(value):
    """In-phase part of a fitted coefficient and its angle off the real axis in degrees.

    A polynomial without memory holds only the in-phase part, the projection that leaves the least
    error; the angle says how much memory the stage shows at that product.
    """
    value = complex(value)
    if not (math.isfinite(value.real) and math.isfinite(value.imag)):
        raise MeasureError(f"coefficient {value} is not finite")
    angle = math.degrees(math.atan2(value.imag, value.real))
    off_axis = min(abs(angle), 180 - abs(angle))
    return value.real, off_axis


def small_signal(value_low, value_high, amplitude_low, amplitude_high):
    """Coefficient at zero amplitude from two levels, its error growing as the amplitude squared."""
    if not 0 < amplitude_low < amplitude_high:
        raise MeasureError(
            f"levels {amplitude_low} and {amplitude_high} V must be positive and rising")
    ratio = (amplitude_high / amplitude_low) ** 2
    return (ratio * value_low - value_high) / (ratio - 1)


def noise_factor(density_v2_hz, rs=50.0, t0=T0):
    """F from the input-referred noise density (V^2/Hz) in series with a noiseless source."""
    if not math.isfinite(density_v2_hz) or density_v2_hz < 0:
        raise MeasureError(f"noise density {density_v2_hz} V^2/Hz must be finite and not negative")
    return 1 + density_v2_hz / (4 * BOLTZMANN * t0 * rs)


def available_dbm(amplitude, rs=50.0):
    """Available power of one tone of EMF amplitude `amplitude` from a source of rs."""
    if not amplitude > 0:
        raise MeasureError(f"tone amplitude {amplitude} V must be positive")
    return 10 * math.log10(amplitude ** 2 / (8 * rs) / 1e-3)


def intercept_dbm(amplitude, fundamental, product, order):
    """Input intercept of an order-n product from one level (dBm per tone, available power)."""
    if not (fundamental > 0 and product > 0):
        raise MeasureError("fundamental and product must both be present")
    return available_dbm(amplitude) + 20 * math.log10(fundamental / product) / (order - 1)
