# ---------------------------------------------------------------------------
# test_model.py    Model equations on known answers
# ---------------------------------------------------------------------------

import numpy as np
import pytest
from scipy import signal

from gretil.model import (Chain, ModelError, Rational, detected, detections, fit_rail,
                          fit_tia_tail, held_feedback, noise, rail_response, reference,
                          return_train, returns_current, settling_pct, vector_fit)

# A TIA-like response: 5 kOhm, a 200 MHz pair at Q = 0.7 and a 1 GHz pole
R0 = 5e3
W0 = 2 * np.pi * 200e6
Q = 0.7
WP = 2 * np.pi * 1e9


def known(f):
    s = 2j * np.pi * f
    return R0 * W0 ** 2 / (s ** 2 + s * W0 / Q + W0 ** 2) * WP / (s + WP)


def one_pole(tau, gain=1.0):
    return Rational(np.array([complex(-1 / tau, 0)]), np.array([complex(gain / tau, 0)]), 0.0)


# ---------------------------------------------------------------------------
# Rational fit and response
# ---------------------------------------------------------------------------

def test_fit_recovers_poles():
    f = np.geomspace(1e5, 5e9, 300)
    fit = vector_fit(f, known(f), pairs=1, real=1)
    pair = [p for p in fit.poles if p.imag != 0]
    real = [p for p in fit.poles if p.imag == 0]
    assert len(pair) == 1 and len(real) == 1
    assert abs(pair[0]) == pytest.approx(W0, rel=1e-3)
    assert -real[0].real == pytest.approx(WP, rel=1e-3)
    assert fit.dc == pytest.approx(R0, rel=1e-3)


def test_fit_needs_points():
    f = np.geomspace(1e5, 1e9, 5)
    with pytest.raises(ModelError):
        vector_fit(f, known(f), pairs=2, real=2)


def test_one_pole_step():
    tau, dt = 10e-9, 10e-12
    t = np.arange(0, 100e-9, dt)
    step = one_pole(tau).filter(np.ones_like(t), dt)
    assert np.max(np.abs(step - (1 - np.exp(-t / tau)))) < 1e-3


def test_pair_step_matches_response():
    f = np.geomspace(1e5, 5e9, 300)
    fit = vector_fit(f, known(f), pairs=1, real=1)
    dt = 5e-12
    t = np.arange(0, 40e-9, dt)
    step = fit.filter(np.ones_like(t), dt)
    exact = signal.step(signal.lti([R0 * W0 ** 2 * WP],
                                   np.polymul([1, W0 / Q, W0 ** 2], [1, WP])), T=t)[1]
    assert np.max(np.abs(step - exact)) < 2e-3 * R0


def test_settling_of_a_doublet():
    # A 2 % mode at 50 ns beside a fast pole settles after 20 ns by about
    # 2 % x exp(-20/50)
    fast = one_pole(1e-9, 0.98)
    slow = one_pole(50e-9, 0.02)
    tia = Rational(np.concatenate([fast.poles, slow.poles]),
                   np.concatenate([fast.residues, slow.residues]), 0.0)
    chain = Chain(tia, one_pole(1e-3), one_pole(0.1e-9), g0=2.0, clip=1.0)
    assert settling_pct(chain, 20e-9, 300e-9) == pytest.approx(2 * np.exp(-20 / 50), rel=0.05)


# ---------------------------------------------------------------------------
# Chain
# ---------------------------------------------------------------------------

def test_chain_small_and_clipped():
    chain = Chain(one_pole(1e-9, -5e3), one_pole(5e-6), one_pole(0.2e-9), g0=-2.0, clip=0.11)
    dt = 10e-12
    t = np.arange(0, 40e-9, dt)
    small = returns_current(t, np.array([5e-9]), np.array([1.4e-6]))

    # Small return against the two poles alone, the filter being far below
    cascade = signal.lti([1e4 / (1e-9 * 0.2e-9)], np.polymul([1, 1 / 1e-9], [1, 1 / 0.2e-9]))
    exact = signal.lsim(cascade, small, t)[1].max()
    linear = Chain(chain.tia, chain.filter, chain.gain, chain.g0, clip=1e3).output(small, dt)
    assert linear.max() == pytest.approx(exact, rel=2e-3)

    # tanh takes x^2 / 3 off a small return and holds a large one at the clip
    x = exact / 0.11
    assert chain.output(small, dt).max() == pytest.approx(exact * (1 - x * x / 3), rel=2e-3)
    large = chain.output(returns_current(t, np.array([5e-9]), np.array([70e-6])), dt)
    assert large.max() == pytest.approx(0.11, rel=0.02)


def test_held_feedback_drains_stored_charge():
    # 500 uA for 3 ns against a 100 uA limit stores 1.2 pC, which drains
    # at the limit for 12 ns after the return
    dt = 1e-12
    t = np.arange(0, 40e-9, dt)
    current = np.where((t >= 5e-9) & (t < 8e-9), 500e-6, 0.0)
    feedback, sunk, _ = held_feedback(current, dt, 100e-6, 100e-12)
    assert np.sum(feedback) * dt == pytest.approx(np.sum(current) * dt, rel=1e-3)
    held = t[feedback == 100e-6]
    assert held[-1] - held[0] == pytest.approx(15e-9, abs=2 * dt)

    # The charge rises over 3 ns and falls over 12 ns: its integral is
    # half its peak over the whole hold
    assert np.count_nonzero(sunk) == 1
    assert sunk.sum() == pytest.approx(0.5 * 1.2e-12 * 15e-9, rel=1e-3)


def test_store_saturates_in_the_charge():
    # 1.2 pC of excess against 0.3 pC of store keeps 0.3 tanh(4) pC, and
    # the rest is lost to the input's junctions
    dt = 1e-12
    t = np.arange(0, 40e-9, dt)
    current = np.where((t >= 5e-9) & (t < 8e-9), 500e-6, 0.0)
    feedback, sunk, _ = held_feedback(current, dt, 100e-6, 0.3e-12)
    kept = 0.3e-12 * np.tanh(1.2e-12 / 0.3e-12)
    assert np.sum(feedback) * dt == pytest.approx(100e-6 * 3e-9 + kept, rel=1e-3)
    held = t[feedback == 100e-6]
    assert held[-1] - held[0] == pytest.approx(3e-9 + kept / 100e-6, abs=5 * dt)
    assert np.count_nonzero(sunk) == 1


def test_drain_decays_the_stored_charge():
    # 200 uA of excess for 1 ns against a 4 ns drain stores 0.8 pC (1 -
    # exp(-1/4)). The current then sits at the limit, so the charge decays
    # with the drain alone.
    dt = 1e-12
    t = np.arange(0, 20e-9, dt)
    current = np.where(t < 1e-9, 300e-6, 100e-6)
    _, _, stored = held_feedback(current, dt, 100e-6, 1.0, drain=4e-9)
    late = t >= 1e-9
    charge = stored[np.flatnonzero(late)[0] - 1]
    assert charge == pytest.approx(0.2e-12 * 4 * (1 - np.exp(-0.25)), rel=1e-3)
    expected = charge * np.exp(-(t[late] - t[late][0] + dt) / 4e-9)
    assert np.max(np.abs(stored[late] - expected)) < 1e-3 * charge


def test_release_edge_falls_with_its_time_constant():
    # After the hold the feedback falls from the limit to the current
    # (zero here) as limit exp(-t / release)
    dt = 1e-12
    t = np.arange(0, 30e-9, dt)
    current = np.where((t >= 5e-9) & (t < 8e-9), 500e-6, 0.0)
    feedback, _, stored = held_feedback(current, dt, 100e-6, 100e-12, release=0.5e-9)
    free = np.flatnonzero(stored)[-1] + 1
    since = t[free:] - t[free]
    assert np.max(np.abs(feedback[free:] - 100e-6 * np.exp(-since / 0.5e-9))) < 1e-3 * 100e-6


def test_rail_step_response():
    # A held store lifts the rail as rise (1 - exp(-t / tau)) and lets it
    # fall as exp(-t / tau) once drained
    dt = 10e-12
    t = np.arange(0, 100e-9, dt)
    stored = np.where(t < 40e-9, 0.5e-12, 0.0)
    rail = rail_response(stored, dt, 0.5e-12, 8e-9, 3e-3)
    rising = t < 40e-9
    assert np.allclose(rail[rising], 3e-3 * (1 - np.exp(-(t[rising] + dt) / 8e-9)), atol=1e-9)
    top = 3e-3 * (1 - np.exp(-40e-9 / 8e-9))
    falling = ~rising
    assert np.allclose(rail[falling], top * np.exp(-(t[falling] - 40e-9 + dt) / 8e-9),
                       rtol=1e-3, atol=1e-9)
    assert not rail_response(stored, dt, 0.0, 8e-9, 3e-3).any()


def test_reference_follows_the_rail_through_the_capacitor():
    # Filter at 5 us: a TIA_OUT step reaches REF as 1 - exp(-t / tau), a
    # rail step as exp(-t / tau), and a step of both at once in full
    tau, dt = 5e-6, 1e-9
    t = np.arange(0, 20e-6, dt)
    step, zero = np.ones_like(t), np.zeros_like(t)
    filter = one_pole(tau)
    assert np.max(np.abs(reference(filter, step, zero, dt) - (1 - np.exp(-t / tau)))) < 1e-3
    assert np.max(np.abs(reference(filter, zero, step, dt) - np.exp(-t / tau))) < 1e-3
    assert np.allclose(reference(filter, step, step, dt), 1.0)


def _held_chain():
    return Chain(one_pole(0.3e-9, -5e3), one_pole(5e-6), one_pole(0.2e-9), g0=-2.0,
                 tia_limit=150e-6, tia_store=0.4e-12, tia_drain=2e-9, tia_release=0.1e-9)


def test_rail_and_tail_fits_recover_known_values():
    # Runs made by the model itself give back its rail and tail
    known = _held_chain()
    known.rail_tau, known.rail_rise = 9e-9, 4e-3
    known.tia_tail_gain, known.tia_tail_tau, known.tia_follow = 2e19, 4e-9, 0.8
    dt = 10e-12
    t = np.arange(0, 60e-9, dt)
    rail_runs, tia_runs = [], []
    for amplitude in (300e-6, 1.4e-3):
        current = returns_current(t, np.array([5e-9]), np.array([amplitude]))
        tia_out, rail = known.tia_nodes(current, dt)
        rail_runs.append((t, current, rail))
        tia_runs.append((t, current, tia_out))
    chain = _held_chain()
    fit_rail(chain, rail_runs, np.geomspace(1e-9, 50e-9, 41))
    assert chain.rail_tau == pytest.approx(9e-9, rel=0.05)
    assert chain.rail_rise == pytest.approx(4e-3, rel=0.05)
    chain.rail_tau, chain.rail_rise = known.rail_tau, known.rail_rise
    fit_tia_tail(chain, tia_runs, np.array([2e-9, 4e-9, 8e-9]))
    assert chain.tia_tail_tau == 4e-9
    assert chain.tia_tail_gain == pytest.approx(2e19, rel=1e-3)
    assert chain.tia_follow == pytest.approx(0.8, rel=1e-3)


def test_linear_control_scales():
    chain = Chain(one_pole(1e-9, -5e3), one_pole(5e-6), one_pole(0.2e-9), g0=-2.0, clip=0.11,
                  tia_limit=150e-6, tia_store=1e-12, tia_tail_gain=1e19, tia_tail_tau=5e-9,
                  tia_follow=0.5, rail_tau=8e-9, rail_rise=3e-3)
    dt = 10e-12
    t = np.arange(0, 60e-9, dt)
    large = returns_current(t, np.array([5e-9]), np.array([700e-6]))
    linear = chain.linear()
    assert np.allclose(linear.output(2 * large, dt), 2 * linear.output(large, dt), atol=1e-9)

    # The limited TIA stops near limit times its gain, the linear one does not
    assert chain.tia_out(large, dt).min() == pytest.approx(-5e3 * 150e-6, rel=0.02)
    assert linear.tia_out(large, dt).min() < -2.5


def test_returns_shape():
    dt = 10e-12
    t = np.arange(0, 20e-9, dt)
    current = returns_current(t, np.array([5e-9]), np.array([1e-6]))
    assert current.max() == pytest.approx(1e-6)

    # 3 ns at half height
    high = t[current >= 0.5e-6]
    assert high[-1] - high[0] == pytest.approx(3e-9, abs=2 * dt)


# ---------------------------------------------------------------------------
# Train, noise and detection
# ---------------------------------------------------------------------------

def test_train_spacing_and_counts():
    rng = np.random.default_rng(1)
    starts, amplitudes = return_train(rng, 200, 1e-6, 1.4e-6, (2.8e-6, 70e-6), 20e-9, (2, 2))
    assert np.all(np.diff(starts) >= 20e-9 - 1e-15)
    assert np.count_nonzero(amplitudes == 1.4e-6) == 400
    large = amplitudes[amplitudes != 1.4e-6]
    assert large.min() >= 2.8e-6 and large.max() <= 70e-6
    shot = np.floor(starts / 1e-6)
    inside = starts - shot * 1e-6
    assert inside.min() >= 20e-9 and inside.max() <= 1e-6 - 20e-9


def test_noise_density():
    rng = np.random.default_rng(2)
    dt = 100e-12
    f = np.array([1e5, 1e9])
    density = np.array([1e-8, 1e-8])
    hiss = noise(rng, 2 ** 20, dt, f, density)
    assert np.std(hiss) == pytest.approx(1e-8 * np.sqrt(1e9 - 1e5), rel=0.02)


def test_detections_count_hits_misses_and_false_alarms():
    dt = 100e-12
    t = np.arange(0, 1e-6, dt)
    starts = np.array([100e-9, 300e-9, 500e-9])
    amplitudes = np.array([1.4e-6, 1.4e-6, 20e-6])
    out = np.zeros_like(t)

    # The first small return crosses, the second stays low, and a lone
    # crossing at 800 ns matches no return
    for start, height in [(102e-9, 1.0), (502e-9, 1.0), (800e-9, 1.0), (302e-9, 0.2)]:
        out[(t >= start) & (t < start + 3e-9)] = height
    found, small, false = detections(t, out, 0.5, starts, amplitudes, 1.4e-6, 15e-9)
    assert (found, small, false) == (1, 2, 1)


def test_swapped_return_is_no_detection():
    dt = 100e-12
    t = np.arange(0, 200e-9, dt)
    out = np.zeros_like(t)
    out[(t >= 102e-9) & (t < 105e-9)] = -1.0
    found, small, false = detections(t, out, 0.5, np.array([100e-9]), np.array([1.4e-6]),
                                     1.4e-6, 15e-9)
    assert (found, small, false) == (0, 1, 0)


def test_detected_flags_follow_the_given_order():
    dt = 100e-12
    t = np.arange(0, 1e-6, dt)
    out = np.zeros_like(t)
    out[(t >= 502e-9) & (t < 505e-9)] = 1.0
    hit, false = detected(t, out, 0.5, np.array([500e-9, 100e-9, 300e-9]), 15e-9)
    assert hit.tolist() == [True, False, False] and false == 0
