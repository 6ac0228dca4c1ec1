"""Figures computed from bench waveforms and sweeps."""

import math

import numpy as np


class MeasureError(ValueError):
    """The input can't give the figure: missing, garbled or out of range."""


def _series(t, y, name="signal"):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 2:
        raise MeasureError(f"{name}: time and value must be equal 1-d series of two or more points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise MeasureError(f"{name}: not a finite number everywhere")
    if np.any(np.diff(t) < 0):
        raise MeasureError(f"{name}: time runs backwards")
    return t, y


def charge(t, i, start, stop):
    """Integral of i over [start, stop], with the window's ends interpolated."""
    t, i = _series(t, i, "current")
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run ({t[0]:g} to {t[-1]:g} s)")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, i)], i[inside], [np.interp(stop, t, i)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)))


def signed_mismatch_pct(q_cathodic, q_anodic):
    """The cathodic charge's magnitude less the anodic one's, against the mean of the two.

    The phases carry opposite signs.
    """
    a, b = abs(q_cathodic), abs(q_anodic)
    if not (math.isfinite(a) and math.isfinite(b)) or a + b == 0:
        raise MeasureError("both phase charges are zero or not finite")
    if q_cathodic * q_anodic > 0:
        raise MeasureError("the two phases carry charge of the same sign, so it is no biphasic pulse")
    return 100.0 * (a - b) / (0.5 * (a + b))


def mismatch_pct(q_cathodic, q_anodic):
    """Charge mismatch of a biphasic pulse, against the mean charge of its two phases."""
    return abs(signed_mismatch_pct(q_cathodic, q_anodic))


def amplitude_error_pct(mean_currents, target):
    """The worse relative error of the phases' mean current magnitudes against target."""
    if not mean_currents:
        raise MeasureError("no phase current given")
    if target <= 0:
        raise MeasureError("target current must be positive")
    errors = [100.0 * abs(abs(value) - target) / target for value in mean_currents]
    if not all(map(math.isfinite, errors)):
        raise MeasureError("a phase current is not finite")
    return max(errors)


def inl_profile(codes, currents):
    """Codes in rising order and each one's non-linearity against the end-point line, in measured LSB."""
    codes = np.asarray(codes, dtype=int)
    currents = np.asarray(currents, dtype=float)
    if codes.shape != currents.shape or codes.size < 3:
        raise MeasureError("codes and currents must pair up, three or more")
    order = np.argsort(codes)
    codes, currents = codes[order], currents[order]
    if np.any(np.diff(codes) != 1):
        raise MeasureError("codes must be consecutive and each appear once")
    if not np.all(np.isfinite(currents)):
        raise MeasureError("a current is not finite")
    span = currents[-1] - currents[0]
    if span == 0:
        raise MeasureError("the end points are equal, so the LSB is zero")
    lsb = span / (codes[-1] - codes[0])
    line = currents[0] + (codes - codes[0]) * lsb
    return codes, (currents - line) / lsb


def inl_lsb(codes, currents):
    """Largest integral non-linearity against the end-point line, in measured LSB."""
    return float(np.max(np.abs(inl_profile(codes, currents)[1])))


def phase_margin_deg(freq, loop):
    """Phase margin of a return ratio T(f), positive and real at low frequency.

    The phase is unwrapped from the lowest frequency, and read where |T| first
    falls through 1.
    """
    freq = np.asarray(freq, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if freq.ndim != 1 or freq.shape != loop.shape or freq.size < 3:
        raise MeasureError("frequency and loop gain must be equal 1-d series of three or more points")
    if np.any(np.diff(freq) <= 0) or not np.all(np.isfinite(loop)):
        raise MeasureError("frequency must rise and the loop gain be finite")
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain is below 1 at the lowest frequency")
    if abs(phase[0]) > 45:
        raise MeasureError(f"the loop gain's phase at the lowest frequency is {phase[0]:.0f} deg: "
                           "not a negative-feedback return ratio")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise MeasureError("the loop gain never falls to 1 within the sweep")
    k = below[0]
    # log-log interpolation of the crossing
    x0, x1 = math.log(freq[k - 1]), math.log(freq[k])
    y0, y1 = math.log(magnitude[k - 1]), math.log(magnitude[k])
    share = y0 / (y0 - y1) if y0 != y1 else 0.0
    crossing_phase = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return float(180.0 + crossing_phase), float(math.exp(x0 + share * (x1 - x0)))


def droop_pct(early, late):
    """How far a held current has moved between two reads, in percent of the first."""
    if not (math.isfinite(early) and math.isfinite(late)) or early == 0:
        raise MeasureError("held currents must be finite and the first non-zero")
    return 100.0 * abs(late - early) / abs(early)


def settle_ppm(sampled, settled, gain):
    """Settling error at the instant the switch opens, in ppm of current.

    sampled and settled are gate voltages, and gain is gm/I of the memory device (1/V).
    """
    if not all(map(math.isfinite, (sampled, settled, gain))) or gain <= 0:
        raise MeasureError("gate voltages and gm/I must be finite, gm/I positive")
    return 1e6 * abs(sampled - settled) * gain
