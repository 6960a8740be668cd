# ---------------------------------------------------------------------------
# measure.py    Pulse, edge and frequency-response measures
# ---------------------------------------------------------------------------

import math

import numpy as np

HALF_POWER_DB = 10 * math.log10(0.5)


class MeasureError(Exception):
    """A measure that can't be taken on the given waveform."""


def _arrays(x, y):
    x, y = np.asarray(x, float), np.asarray(y)
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasureError(f"scale and values differ in shape ({x.shape} and {y.shape})")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("the waveform holds NaN or infinite values")
    if np.any(np.diff(x) <= 0):
        raise MeasureError("the scale does not rise monotonically")
    return x, y


def _sign(sign):
    if sign not in (1, -1):
        raise MeasureError(f"sign must be +1 or -1, not {sign}")
    return sign


# ---------------------------------------------------------------------------
# Time domain
# ---------------------------------------------------------------------------

def window(t, y, start, stop):
    t, y = _arrays(t, y)
    if np.iscomplexobj(y):
        raise MeasureError("a time waveform must be real")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than 2 points between {start:g} and {stop:g} "
                           f"(the waveform spans {t[0]:g} to {t[-1]:g})")
    return t[inside], y[inside]


# pulse_amplitude's window argument hides the function, so it calls it by this name
_window = window


def baseline(t, y, start, stop):
    t_w, y_w = window(t, y, start, stop)
    return float(np.trapezoid(y_w, t_w) / (t_w[-1] - t_w[0]))


def _level(t, y, base):
    """A baseline given as a (start, stop) window or as a value."""
    if np.ndim(base) == 0:
        return float(base)
    return baseline(t, y, *base)


def peak(t, y, start, stop, sign=+1):
    t_w, y_w = window(t, y, start, stop)
    folded = _sign(sign) * y_w
    index = int(np.argmax(folded))
    if index in (0, len(t_w) - 1):
        return float(t_w[index]), float(y_w[index])

    # Parabola through the top three samples, on a scale of one sample step
    step = t_w[index + 1] - t_w[index]
    times = (t_w[index - 1:index + 2] - t_w[index]) / step
    curve, slope, offset = np.polyfit(times, folded[index - 1:index + 2], 2)
    if curve >= 0:
        return float(t_w[index]), float(y_w[index])
    shift = np.clip(-slope / (2 * curve), times[0], times[2])
    top = curve * shift ** 2 + slope * shift + offset
    return float(t_w[index] + shift * step), float(sign * top)


def pulse_amplitude(t, y, base, window, sign=+1):
    level = _level(t, y, base)
    _, y_w = _window(t, y, *window)
    wanted = float(np.max(_sign(sign) * (y_w - level)))
    other = float(np.max(-sign * (y_w - level)))
    if other > wanted:
        raise MeasureError(f"the pulse runs the other way: {other:g} against {wanted:g} "
                           f"in the expected sign ({sign:+d})")
    if wanted <= 0:
        raise MeasureError(f"no excursion of the expected sign ({sign:+d}) from the baseline")
    _, top = peak(t, y, *window, sign=sign)
    return sign * (top - level)


def edge_time(t, y, level, start, stop, rising=True):
    t_w, y_w = window(t, y, start, stop)
    above = y_w >= level
    crossings = np.flatnonzero(above[1:] != above[:-1])
    if not len(crossings):
        raise MeasureError(f"no crossing of {level:g} between {start:g} and {stop:g}")

    index = crossings[0]
    if bool(above[index + 1]) != rising:
        raise MeasureError(f"the first crossing of {level:g}, at {t_w[index]:g}, "
                           f"{'falls' if rising else 'rises'} where a {'rise' if rising else 'fall'} is expected")
    fraction = (level - y_w[index]) / (y_w[index + 1] - y_w[index])
    return float(t_w[index] + fraction * (t_w[index + 1] - t_w[index]))


def time_constant(t, y, t0, base, final):
    """Single pole from t0: the time to 1 - 1/e of the way from base to final."""
    if final == base:
        raise MeasureError("the step from base to final is zero")
    level = base + (1 - math.exp(-1)) * (final - base)
    return edge_time(t, y, level, t0, math.inf, rising=final > base) - t0


def overshoot_pct(t, y, edge, settle, base, sign=+1):
    settled = baseline(t, y, *settle)
    step = settled - _level(t, y, base)
    if _sign(sign) * step <= 0:
        raise MeasureError(f"the settled step {step:g} does not have the expected sign ({sign:+d})")

    # A peak that stays short of the settled level gives a negative figure
    _, top = peak(t, y, *edge, sign=sign)
    return 100 * (top - settled) / step


# ---------------------------------------------------------------------------
# Frequency domain
# ---------------------------------------------------------------------------

def _spectrum(f, h):
    f, h = _arrays(f, h)
    if f[0] <= 0:
        raise MeasureError("frequencies must be positive for a log scale")
    magnitude = np.abs(h)
    if np.any(magnitude == 0):
        raise MeasureError("the response is zero at some frequency")
    return f, np.asarray(h, complex)


def _inside(f, f0):
    # ngspice's log sweep can end a few ulp short of its stop frequency
    if not f[0] * (1 - 1e-9) <= f0 <= f[-1] * (1 + 1e-9):
        raise MeasureError(f"{f0:g} Hz lies outside the sweep, {f[0]:g} to {f[-1]:g} Hz")


def gain_at(f, h, f0):
    f, h = _spectrum(f, h)
    _inside(f, f0)
    log_f = np.log10(f)
    magnitude = np.interp(math.log10(f0), log_f, np.log(np.abs(h)))
    phase = np.interp(math.log10(f0), log_f, np.unwrap(np.angle(h)))
    return complex(np.exp(magnitude + 1j * phase))


def f3db(f, h, f_ref, side="high"):
    """Where |h| falls to half power below |h(f_ref)|, interpolated in log f and dB."""
    f, h = _spectrum(f, h)
    if side not in ("high", "low"):
        raise MeasureError(f"side must be 'high' or 'low', not {side!r}")
    reference = 20 * math.log10(abs(gain_at(f, h, f_ref)))

    # Walk away from f_ref, starting at f_ref itself
    beyond = f > f_ref if side == "high" else f < f_ref
    order = 1 if side == "high" else -1
    log_f = np.concatenate(([math.log10(f_ref)], np.log10(f[beyond])[::order]))
    level = np.concatenate(([0.0], 20 * np.log10(np.abs(h[beyond]))[::order] - reference))
    below = np.flatnonzero(level < HALF_POWER_DB)
    if not len(below):
        raise MeasureError(f"the response never falls 3 dB {'above' if side == 'high' else 'below'} "
                           f"{f_ref:g} Hz (its lowest is {level.min():.2f} dB)")
    index = below[0]
    fraction = (HALF_POWER_DB - level[index - 1]) / (level[index] - level[index - 1])
    return float(10 ** (log_f[index - 1] + fraction * (log_f[index] - log_f[index - 1])))


# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

def worst(values, sense):
    """The worst corner and its value; ties go to the first corner name in sorted order."""
    if sense not in ("min", "max"):
        raise MeasureError(f"sense must be 'min' or 'max', not {sense!r}")
    if not values:
        raise MeasureError("no values to pick the worst from")
    for key, value in values.items():
        if not math.isfinite(value):
            raise MeasureError(f"corner {key} has the value {value}")

    direction = 1 if sense == "min" else -1
    key = min(values, key=lambda key: (direction * values[key], str(key)))
    return key, float(values[key])
