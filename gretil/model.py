# ---------------------------------------------------------------------------
# model.py    Error and noise model of the receive chain
# ---------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np
from scipy import fft, optimize, signal

# Bench returns: 0.5 ns edges, 3 ns at half height
EDGE = 0.5e-9
TOP = 2.5e-9


class ModelError(Exception):
    pass


# ---------------------------------------------------------------------------
# Pole-residue transfer functions
# ---------------------------------------------------------------------------

@dataclass
class Rational:
    """H(s) = direct + sum of r / (s - p), with each complex pole standing
    for its conjugate pair."""

    poles: np.ndarray
    residues: np.ndarray
    direct: float

    def __call__(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        h = np.full(s.shape, self.direct, dtype=complex)
        for p, r in zip(self.poles, self.residues):
            h += r / (s - p)
            if p.imag != 0:
                h += np.conj(r) / (s - np.conj(p))
        return h

    @property
    def dc(self):
        return self(0.0).real

    def scaled(self, k):
        return Rational(self.poles, self.residues * k, self.direct * k)

    def filter(self, u, dt):
        # Each mode sees the mean of the two samples over its step, which is
        # exact to first order for an input that is linear between samples.
        # A complex pair runs as one real second-order section.
        u = np.asarray(u, dtype=float)
        mean = np.empty_like(u)
        mean[0] = u[0]
        np.add(u[1:], u[:-1], out=mean[1:])
        mean[1:] *= 0.5
        y = self.direct * u
        for p, r in zip(self.poles, self.residues):
            z = np.exp(p * dt)
            c = r * (z - 1) / p
            if p.imag == 0:
                b, a = [0, c.real], [1, -z.real]
            else:
                b = [0, 2 * c.real, -2 * (c * np.conj(z)).real]
                a = [1, -2 * z.real, abs(z) ** 2]
            y += signal.lfilter(b, a, mean)
        return y

def _basis(s, poles):
    columns = []
    for p in poles:
        if p.imag == 0:
            columns.append(1 / (s - p.real))
        else:
            columns.append(1 / (s - p) + 1 / (s - np.conj(p)))
            columns.append(1j / (s - p) - 1j / (s - np.conj(p)))
    return np.array(columns).T


def _state(poles):
    n = sum(1 if p.imag == 0 else 2 for p in poles)
    a = np.zeros((n, n))
    b = np.zeros(n)
    k = 0
    for p in poles:
        if p.imag == 0:
            a[k, k] = p.real
            b[k] = 1
            k += 1
        else:
            a[k:k + 2, k:k + 2] = [[p.real, p.imag], [-p.imag, p.real]]
            b[k] = 2
            k += 2
    return a, b


def _stable(roots):
    poles = []
    for z in roots:
        z = complex(-abs(z.real), z.imag)
        if abs(z.imag) < 1e-9 * abs(z):
            poles.append(complex(z.real, 0))
        elif z.imag > 0:
            poles.append(z)
    return np.array(poles)


def _solve(m, rhs):
    x, *_ = np.linalg.lstsq(np.vstack([m.real, m.imag]),
                            np.concatenate([rhs.real, rhs.imag]), rcond=None)
    return x


def vector_fit(f, h, pairs, real, iterations=10):
    """Rational fit by pole relocation (vector fitting), weighted for
    relative error, with unstable poles flipped into the left half-plane."""
    f = np.asarray(f, dtype=float)
    h = np.asarray(h, dtype=complex)
    if len(f) < 4 * (2 * pairs + real):
        raise ModelError(f"vector fit: {len(f)} points for {2 * pairs + real} poles")
    s = 2j * np.pi * f
    weight = 1 / np.abs(h)

    # Starting poles, spread in log f over the band
    spread = 2 * np.pi * np.logspace(np.log10(f[0]), np.log10(f[-1]), pairs + real)
    poles = np.array([complex(-w, 0) for w in spread[:real]]
                     + [complex(-0.01 * w, w) for w in spread[real:]])

    for _ in range(iterations):
        phi = _basis(s, poles)
        n = phi.shape[1]
        m = np.hstack([phi, np.ones((len(s), 1)), -h[:, None] * phi]) * weight[:, None]
        sigma = _solve(m, h * weight)[n + 1:]
        a, b = _state(poles)
        poles = _stable(np.linalg.eigvals(a - np.outer(b, sigma)))

    phi = _basis(s, poles)
    x = _solve(np.hstack([phi, np.ones((len(s), 1))]) * weight[:, None], h * weight)
    residues, k = [], 0
    for p in poles:
        residues.append(x[k] if p.imag == 0 else x[k] + 1j * x[k + 1])
        k += 1 if p.imag == 0 else 2
    return Rational(poles, np.array(residues, dtype=complex), float(x[-1]))


def fit_error_db(model, f, h):
    return float(np.max(np.abs(20 * np.log10(np.abs(model(f) / h)))))


# ---------------------------------------------------------------------------
# Chain
# ---------------------------------------------------------------------------

@dataclass
class Chain:
    """Photocurrent to differential output.

    TIA_OUT = T(s) i, REF = F(s) TIA_OUT, and the gain stages see
    u = g0 (TIA_OUT - REF). They limit it as clip tanh(u / clip), and their
    poles follow as G(s) with unit DC gain. An overload leaves a tail of
    gain tail_gain and time constant tail_tau, driven by the part of u
    that the limiter cut off."""

    tia: Rational
    filter: Rational
    gain: Rational
    g0: float
    clip: float
    tail_gain: float = 0.0
    tail_tau: float = 1e-9

    def zt(self, f):
        return self.tia(f) * (1 - self.filter(f)) * self.g0 * self.gain(f)

    def nodes(self, current, dt):
        tia_out = self.tia.filter(current, dt)
        ref = self.filter.filter(tia_out, dt)
        linear = self.g0 * (tia_out - ref)
        limited = self.clip * np.tanh(linear / self.clip)
        out = self.gain.filter(limited, dt)
        return tia_out, ref, linear, limited, out

    def tail(self, excess, dt):
        return self.tail_gain * decay(excess, dt, self.tail_tau)

    def output(self, current, dt):
        *_, linear, limited, out = self.nodes(current, dt)
        return out + self.tail(linear - limited, dt)


def decay(u, dt, tau):
    """First-order low-pass of unit DC gain."""
    z = np.exp(-dt / tau)
    return signal.lfilter([1 - z], [1, -z], u)


def fit_chain(f, tia, ref, out, bands):
    """T, F and G from one AC run: TIA_OUT over the input, REF over
    TIA_OUT, and out over (TIA_OUT - REF) with g0 split off."""
    def inside(name):
        return (f >= bands[name][0]) & (f <= bands[name][1])

    k = inside("tia")
    tia_fit = vector_fit(f[k], tia[k], pairs=2, real=2)
    k = inside("filter")
    filter_fit = vector_fit(f[k], ref[k] / tia[k], pairs=0, real=1)
    k = inside("gain")
    gain = vector_fit(f[k], out[k] / (tia[k] - ref[k]), pairs=1, real=2)
    g0 = gain.dc
    return Chain(tia_fit, filter_fit, gain.scaled(1 / g0), g0, clip=1.0)


def fit_overload(chain, t, current, out, during, after, taus):
    """Clip level and overload tail from a large return alone. The clip
    level fits the output during the return, and the tail fits the residue
    after it as a first-order decay of the limiter's cut-off part."""
    dt = t[1] - t[0]
    inside = (t >= during[0]) & (t <= during[1])
    window = t >= after
    if inside.sum() < 10 or window.sum() < 10:
        raise ModelError("overload fit: a window holds fewer than 10 points")

    def misfit(clip):
        chain.clip = clip
        return float(np.sum((chain.nodes(current, dt)[-1] - out)[inside] ** 2))

    peak = float(np.max(np.abs(out[inside])))
    best = optimize.minimize_scalar(misfit, bounds=(0.5 * peak, 2 * peak), method="bounded")
    chain.clip = float(best.x)

    *_, linear, limited, model = chain.nodes(current, dt)
    excess = linear - limited
    residue = out[window] - model[window]
    best = None
    for tau in taus:
        shape = decay(excess, dt, tau)[window]
        gain = float(np.dot(shape, residue) / np.dot(shape, shape))
        error = float(np.sum((residue - gain * shape) ** 2))
        if best is None or error < best[0]:
            best = (error, gain, tau)
    chain.tail_gain, chain.tail_tau = best[1], best[2]
    return chain


# ---------------------------------------------------------------------------
# Stimulus
# ---------------------------------------------------------------------------

def returns_current(t, starts, amplitudes):
    """Sum of bench returns: 0.5 ns edges and 2.5 ns top, starting at
    each start time, on a uniform time grid."""
    dt = t[1] - t[0]
    span = int(np.ceil((2 * EDGE + TOP) / dt)) + 2
    current = np.zeros_like(t)
    first = np.floor((np.asarray(starts) - t[0]) / dt).astype(int)
    index = first[:, None] + np.arange(span)[None, :]
    inside = (index >= 0) & (index < len(t))
    index = np.clip(index, 0, len(t) - 1)
    local = t[index] - np.asarray(starts)[:, None]
    shape = np.clip(local / EDGE, 0, 1) * np.clip((2 * EDGE + TOP - local) / EDGE, 0, 1)
    np.add.at(current, index[inside], (shape * np.asarray(amplitudes)[:, None])[inside])
    return current


def return_train(rng, shots, period, small, large, spacing, per_shot):
    """Laser shots at a fixed period. Each shot holds a fixed number of
    small returns and up to a number of larger ones, log-uniform in amplitude, at
    random ranges no closer than spacing to each other or to the shot's
    ends."""
    starts, amplitudes = [], []
    small_count, large_count = per_shot
    for shot in range(shots):
        count = small_count + rng.integers(0, large_count + 1)

        # Sorted uniform cuts of the free time keep every gap above spacing
        free = period - (count + 1) * spacing
        cuts = np.sort(rng.uniform(0, free, count))
        times = shot * period + spacing * (1 + np.arange(count)) + cuts
        levels = np.exp(rng.uniform(np.log(large[0]), np.log(large[1]), count))
        levels[rng.permutation(count)[:small_count]] = small
        starts.append(times)
        amplitudes.append(levels)
    return np.concatenate(starts), np.concatenate(amplitudes)


def noise(rng, count, dt, f, density):
    """Gaussian noise whose one-sided density follows the .noise result
    (V/sqrt(Hz)) inside its band and is zero outside it."""
    length = fft.next_fast_len(count, real=True)
    grid = fft.rfftfreq(length, dt)
    inside = (grid >= f[0]) & (grid <= f[-1])
    shape = np.zeros_like(grid)
    shape[inside] = np.exp(np.interp(np.log(grid[inside]), np.log(f), np.log(density)))
    spectrum = fft.rfft(rng.standard_normal(length))
    spectrum *= shape * np.sqrt(1 / (2 * dt))
    return fft.irfft(spectrum, length)[:count]


# ---------------------------------------------------------------------------
# Detection
# ---------------------------------------------------------------------------

def crossings(out, threshold):
    above = out > threshold
    return np.flatnonzero(above[1:] & ~above[:-1]) + 1


def detections(t, out, threshold, starts, amplitudes, small, window):
    """Rising threshold crossings matched to returns. A return is detected
    when a crossing falls within window after its start; a crossing that
    matches no return is a false alarm."""
    edges = t[crossings(out, threshold)]
    order = np.argsort(starts)
    starts, amplitudes = np.asarray(starts)[order], np.asarray(amplitudes)[order]
    owner = np.searchsorted(starts, edges, side="right") - 1
    matched = (owner >= 0) & (edges - starts[np.maximum(owner, 0)] <= window)
    hit = np.zeros(len(starts), dtype=bool)
    hit[owner[matched]] = True
    is_small = np.isclose(amplitudes, small)
    return int(hit[is_small].sum()), int(is_small.sum()), int((~matched).sum())


def settling_pct(chain, after, span, dt=10e-12):
    """Largest departure of the step response from its final value after
    a delay, in percent, with the reference filter left out."""
    t = np.arange(0, span, dt)
    step = chain.gain.filter(chain.g0 * chain.tia.filter(np.ones_like(t), dt), dt)
    final = chain.g0 * chain.tia.dc * chain.gain.dc
    return 100 * float(np.max(np.abs(step[t >= after] / final - 1)))
