# ---------------------------------------------------------------------------
# model.py    Error and noise model of the receive chain
# ---------------------------------------------------------------------------

from dataclasses import dataclass, replace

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

    The TIA's feedback carries the photocurrent i up to tia_limit. The
    excess Q charges the input node, which keeps q = tia_store tanh(Q /
    tia_store) of it as its junctions turn on and loses q / tia_drain
    through the input limit. The feedback carries tia_limit until q has
    drained, and on release it falls back to i with tia_release.
    Meanwhile the inverter's tail node sinks by the integral of q over
    the time held, and TIA_OUT then carries tia_tail_gain times that
    integral, decaying with tia_tail_tau as the tail node recovers.

    The TIA's local rail (VDD_TIA) is fed through a resistor and held up
    by its decoupling, one pole at rail_tau. While the TIA is held its
    supply current drops with the stored share q / tia_store, and a full
    store would lift the rail by rail_rise. TIA_OUT carries tia_follow
    times the rail, because the inverter's trip point and its tail bypass
    both ride on it, and REF follows the rail through the filter
    capacitor, which returns to it.

    TIA_OUT = T(s) i_feedback + tail + tia_follow VDD_TIA, REF = F(s)
    TIA_OUT + (1 - F(s)) VDD_TIA, and the gain stages see u = g0 (TIA_OUT
    - REF). They limit it as clip tanh(u / clip), and their poles follow
    as G(s) with unit DC gain. An infinite limit or clip leaves that stage
    linear."""

    tia: Rational
    filter: Rational
    gain: Rational
    g0: float
    clip: float = np.inf
    tia_limit: float = np.inf
    tia_store: float = 0.0
    tia_drain: float = np.inf
    tia_release: float = 0.0
    tia_tail_gain: float = 0.0
    tia_tail_tau: float = 1e-9
    tia_follow: float = 0.0
    rail_tau: float = 1e-9
    rail_rise: float = 0.0

    def zt(self, f):
        return self.tia(f) * (1 - self.filter(f)) * self.g0 * self.gain(f)

    def linear(self):
        """The same chain with no limit, clip, tail or rail."""
        return replace(self, clip=np.inf, tia_limit=np.inf, tia_store=0.0, tia_tail_gain=0.0,
                       rail_rise=0.0)

    def hold(self, current, dt):
        return held_feedback(current, dt, self.tia_limit, self.tia_store, self.tia_drain,
                             self.tia_release)

    def tia_nodes(self, current, dt):
        """TIA_OUT and VDD_TIA, each from its quiet level."""
        feedback, sunk, stored = self.hold(current, dt)
        rail = rail_response(stored, dt, self.tia_store, self.rail_tau, self.rail_rise)
        tia_out = (self.tia.filter(feedback, dt)
                   + self.tia_tail_gain * released(sunk, dt, self.tia_tail_tau)
                   + self.tia_follow * rail)
        return tia_out, rail

    def tia_out(self, current, dt):
        return self.tia_nodes(current, dt)[0]

    def nodes(self, current, dt):
        tia_out, rail = self.tia_nodes(current, dt)
        ref = reference(self.filter, tia_out, rail, dt)
        linear = self.g0 * (tia_out - ref)
        limited = linear if np.isinf(self.clip) else self.clip * np.tanh(linear / self.clip)
        out = self.gain.filter(limited, dt)
        return tia_out, ref, out

    def output(self, current, dt):
        return self.nodes(current, dt)[-1]


def reference(filter, tia_out, rail, dt):
    """REF from TIA_OUT through the filter, and from VDD_TIA through the
    filter capacitor, which returns to the rail."""
    return filter.filter(tia_out, dt) + rail - filter.filter(rail, dt)


def held_feedback(current, dt, limit, store, drain=np.inf, release=0.0):
    """Feedback current of a TIA that carries at most limit, the integral
    of the stored charge over the time held, placed at the sample where
    the TIA leaves its limit, and the stored charge q. The input keeps a
    share 1 - (q / store)^2 of the excess while it charges, which is
    store tanh(Q / store) of an excess charge Q, and loses q / drain
    meanwhile. On release the feedback falls from limit to the current
    with the time constant release."""
    feedback = np.minimum(current, limit)
    sunk = np.zeros_like(feedback)
    stored = np.zeros_like(feedback)
    edge = np.zeros_like(feedback)
    end = len(current)
    k = 0
    for first in np.flatnonzero(current > limit):
        if first < k:
            continue
        k, charge, integral = first, 0.0, 0.0
        while k < end:
            excess = (current[k] - limit) * dt
            if excess > 0:
                excess *= max(1 - (charge / store) ** 2, 0.0)
            charge += excess - charge * dt / drain
            if charge <= 0:
                break
            integral += charge * dt
            feedback[k] = limit
            stored[k] = charge
            k += 1
        if k < end:
            sunk[k] += integral
            edge[k] = limit - current[k]
    if release > 0:
        feedback += np.where(stored > 0, 0.0, released(edge, dt, release))
    return feedback, sunk, stored


def released(impulses, dt, tau):
    """Impulses, each decaying with tau from its sample on."""
    return signal.lfilter([1], [1, -np.exp(-dt / tau)], impulses)


def lowpass(u, dt, tau):
    """One pole at tau with unit DC gain, exact for a stepwise input."""
    z = np.exp(-dt / tau)
    return signal.lfilter([1 - z], [1, -z], u)


def rail_response(stored, dt, store, tau, rise):
    """VDD_TIA from its quiet level. The TIA's supply current drops by
    the stored share q / store of what would lift the rail by rise, and
    the rail answers through its pole."""
    if store <= 0:
        return np.zeros_like(stored)
    return rise * lowpass(stored / store, dt, tau)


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
    return Chain(tia_fit, filter_fit, gain.scaled(1 / g0), g0)


def fit_clip(chain, runs, during):
    """Gain-stage clip level from returns that overload the gain stages
    but not the TIA. Each run is (t, current, out), with out from its
    quiet baseline, and is compared over the window during."""
    windows = [(t >= during[0]) & (t <= during[1]) for t, _, _ in runs]
    if min(w.sum() for w in windows) < 10:
        raise ModelError("clip fit: a window holds fewer than 10 points")

    def misfit(clip):
        chain.clip = clip
        return sum(float(np.sum((chain.output(current, t[1] - t[0]) - out)[w] ** 2))
                   for (t, current, out), w in zip(runs, windows))

    peak = max(float(np.max(np.abs(out[w]))) for (_, _, out), w in zip(runs, windows))
    best = optimize.minimize_scalar(misfit, bounds=(0.5 * peak, 2 * peak), method="bounded")
    chain.clip = float(best.x)
    return chain


def _windows(runs, settle):
    """Per run: the return's start to TIA_OUT's return through its
    baseline, TIA_OUT's return through half its lowest level to settle
    past its baseline, and the 30 ns after that."""
    held, edge, after = [], [], []
    for t, current, tia_out in runs:
        low = np.flatnonzero(tia_out < 0.5 * tia_out.min())
        back = np.flatnonzero((np.arange(len(t)) > low[-1]) & (tia_out > 0))
        if len(back) == 0:
            raise ModelError("TIA fit: TIA_OUT does not come back through its baseline")
        start = t[np.flatnonzero(current > 0)[0]]
        settled = t[back[0]] + settle
        held.append((t >= start) & (t <= t[back[0]]))
        edge.append((t >= t[low[-1]]) & (t < settled))
        after.append((t >= settled) & (t <= settled + 30e-9))
    return held, edge, after


def _misfit(chain, runs, windows):
    return sum(float(np.sum((chain.tia_out(current, t[1] - t[0]) - v)[w] ** 2))
               for (t, current, v), w in zip(runs, windows))


def fit_tia_hold(chain, runs, drains, releases, settle=2e-9):
    """TIA limit, store, drain and release edge from returns that overload
    the TIA. Each run is (t, current, tia_out), with tia_out from its
    quiet baseline. The limit, store and drain fit TIA_OUT from the
    return's start until it comes back through its baseline, so that a
    late release counts, and the release edge fits it from its return
    through half its lowest level until settle past its baseline."""
    held, edge, _ = _windows(runs, settle)
    chain.tia_release, chain.tia_tail_gain, chain.tia_follow, chain.rail_rise = 0.0, 0.0, 0.0, 0.0

    # Each run stops where its windows end, which the causal model allows
    ends = [np.flatnonzero(a | b)[-1] + 1 for a, b in zip(held, edge)]
    runs = [(t[:n], current[:n], v[:n]) for (t, current, v), n in zip(runs, ends)]
    held = [w[:n] for w, n in zip(held, ends)]
    edge = [w[:n] for w, n in zip(edge, ends)]

    # Limit and store for each drain on its grid, then all three from the
    # best, because the misfit has several minima in the drain
    def misfit(x):
        if min(x) <= 0:
            return np.inf
        chain.tia_limit, chain.tia_store, chain.tia_drain = x[0] * 1e-6, x[1] * 1e-12, x[2] * 1e-9
        return _misfit(chain, runs, held)

    floor = max(float(np.median(v[(t >= t[w][0]) & (v < 0.5 * v.min())]))
                for (t, _, v), w in zip(runs, held))
    limit = floor / chain.tia.dc * 1e6
    options = {"xatol": 1e-3, "fatol": 1e-6 * misfit([limit, limit * 1e-3, 1.0]),
               "maxiter": 2000}
    best = None
    for drain in drains * 1e9:
        trial = optimize.minimize(lambda x: misfit([*x, drain]), [limit, limit * drain * 1e-3],
                                  method="Nelder-Mead", options=options)
        if best is None or trial.fun < best[0]:
            best = (trial.fun, [*trial.x, drain])
    misfit(optimize.minimize(misfit, best[1], method="Nelder-Mead", options=options).x)

    # Release edge on its grid
    errors = []
    for release in releases:
        chain.tia_release = release
        errors.append(_misfit(chain, runs, edge))
    chain.tia_release = releases[int(np.argmin(errors))]
    return chain


def fit_rail(chain, runs, taus):
    """Rail pole and held rise from the same returns. Each run is (t,
    current, rail), with VDD_TIA from its quiet level, and is compared
    from the model's release on, where the rail decays through its own
    pole. The rise is linear for each time constant."""
    windows, shares = [], []
    for t, current, _ in runs:
        stored = chain.hold(current, t[1] - t[0])[2]
        if not stored.any():
            raise ModelError("rail fit: a return does not hold the TIA")
        windows.append(np.arange(len(t)) > np.flatnonzero(stored)[-1])
        shares.append(stored)
    measured = np.concatenate([rail[w] for (_, _, rail), w in zip(runs, windows)])
    best = None
    for tau in taus:
        shape = np.concatenate([rail_response(stored, t[1] - t[0], chain.tia_store, tau, 1.0)[w]
                                for (t, _, _), stored, w in zip(runs, shares, windows)])
        rise = float(np.dot(shape, measured) / np.dot(shape, shape))
        error = float(np.sum((measured - rise * shape) ** 2))
        if best is None or error < best[0]:
            best = (error, rise, tau)
    chain.rail_rise, chain.rail_tau = best[1], best[2]
    return chain


def fit_tia_tail(chain, runs, tails, settle=2e-9):
    """Tail and rail share of TIA_OUT over the 30 ns after the release
    edge has settled, on the same runs as fit_tia_hold and after
    fit_rail. Both gains are linear for each time constant and held at
    zero or above."""
    _, _, after = _windows(runs, settle)
    chain.tia_tail_gain, chain.tia_follow = 0.0, 0.0
    residue, sunk, rails = [], [], []
    for (t, current, v), w in zip(runs, after):
        tia_out, rail = chain.tia_nodes(current, t[1] - t[0])
        residue.append((v - tia_out)[w])
        rails.append(rail[w])
        sunk.append(chain.hold(current, t[1] - t[0])[1])
    residue, rails = np.concatenate(residue), np.concatenate(rails)
    best = None
    for tau in tails:
        tail = np.concatenate([released(impulses, t[1] - t[0], tau)[w]
                               for (t, _, _), impulses, w in zip(runs, sunk, after)])
        shape = np.column_stack([tail, rails])
        scale = np.maximum(np.linalg.norm(shape, axis=0), 1e-300)
        x, error = optimize.nnls(shape / scale, residue)
        gain, follow = x / scale
        if best is None or error < best[0]:
            best = (error, gain, tau, follow)
    _, chain.tia_tail_gain, chain.tia_tail_tau, chain.tia_follow = best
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


def detected(t, out, threshold, starts, window):
    """Rising threshold crossings matched to returns. A return is detected
    when a crossing falls within window after its start, and a crossing
    that matches no return is a false alarm. Returns a flag for each
    start, in the order given, and the false-alarm count."""
    edges = t[crossings(out, threshold)]
    order = np.argsort(starts)
    ordered = np.asarray(starts)[order]
    owner = np.searchsorted(ordered, edges, side="right") - 1
    matched = (owner >= 0) & (edges - ordered[np.maximum(owner, 0)] <= window)
    hit = np.zeros(len(ordered), dtype=bool)
    hit[owner[matched]] = True
    flags = np.empty_like(hit)
    flags[order] = hit
    return flags, int((~matched).sum())


def detections(t, out, threshold, starts, amplitudes, small, window):
    """Detected small returns, small returns and false alarms."""
    hit, false_alarms = detected(t, out, threshold, starts, window)
    is_small = np.isclose(amplitudes, small)
    return int(hit[is_small].sum()), int(is_small.sum()), false_alarms


def settling_pct(chain, after, span, dt=10e-12):
    """Largest departure of the step response from its final value after
    a delay, in percent, with the reference filter left out."""
    t = np.arange(0, span, dt)
    step = chain.gain.filter(chain.g0 * chain.tia.filter(np.ones_like(t), dt), dt)
    final = chain.g0 * chain.tia.dc * chain.gain.dc
    return 100 * float(np.max(np.abs(step[t >= after] / final - 1)))
