# ---------------------------------------------------------------------------
# model_bench.py    Block runs, model fit and long return train
# ---------------------------------------------------------------------------

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from gretil import measure, raw
from gretil.model import (ModelError, detected, fit_chain, fit_clip, fit_error_db, fit_rail,
                          fit_tia_hold, fit_tia_tail, noise, return_train, returns_current, settling_pct)

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "bench" / "model"

# Returns and threshold
SMALL     = 1.4e-6
LARGE     = 70e-6
OVERLOAD  = 700e-6
THRESHOLD = 0.7e-6

# Return train: per part, shots of two small returns and up to two larger
SHOTS_PER_PART = 500
SHOT_PERIOD    = 1e-6
SPACING        = 20e-9
SMALL_PER_SHOT = 2
LARGE_PER_SHOT = 2
QUIET          = 2e-6
TRAIN_STEP     = 100e-12
MATCH_WINDOW   = 15e-9
TRAIN_SEED     = 7
OVERLOAD_SHARE = 0.01
OVERLOAD_WAKE  = 1e-6

# Dead time: a small return 5 to 20 ns after the end of each overload in
# the train, and a sweep of that gap with seeded noise for the 99 % point
DEAD_GAPS      = (5e-9, 20e-9)
DEAD_SWEEP     = np.arange(0, 40.25e-9, 0.25e-9)
DEAD_TRIALS    = 400
DEAD_TARGET    = 0.99
DEAD_SEED      = 11
DECIMATE       = 10

# Fit bands and steps
BANDS          = {"tia": (1e5, 5e9), "filter": (1e3, 1e7), "gain": (1e6, 5e9)}
CHECK_BAND     = (1e5, 3e9)
TAILS          = np.geomspace(0.5e-9, 50e-9, 41)
DRAINS         = np.geomspace(0.5e-9, 20e-9, 12)
RELEASES       = np.concatenate([[0.0], np.geomspace(20e-12, 2e-9, 21)])
RAILS          = np.geomspace(1e-9, 50e-9, 41)
STEP           = 10e-12
PARALLEL_DECKS = 3

# Fit stimuli, single returns at FIT_START: two that overload the gain
# stages alone and four that overload the TIA, two each side of the judged
# 700 uApp return, none of them a judged case
CLIP_RETURNS = {"20u": 20e-6, "35u": 35e-6}
TIA_RETURNS  = {"300u": 300e-6, "500u": 500e-6, "1000u": 1000e-6, "1400u": 1400e-6}
FIT_START    = 5e-9
CLIP_WINDOW  = (5e-9, 15e-9)

# Judged cases: the isolated return, the small return 20 and 8 ns after
# the large one, and 10, 15 and 20 ns after the end of a 700 uApp return
QUIET_BASE     = (1e-9, 4.5e-9)
ISOLATED       = 5e-9
LARGE_START    = 25e-9
TWO_PULSE      = {"": 45e-9, "_8ns": 33e-9}
OVERLOAD_START = 5e-9
RETURN_LENGTH  = 3.5e-9
OVERLOAD_GAPS  = {"10ns": 10e-9, "15ns": 15e-9, "20ns": 20e-9}
READ_WINDOW    = 15e-9
PEAK_WINDOW    = (2e-9, 8e-9)


# Probed nets
TIA_OUT = "v(xdut.xch.tia_out)"
VDD_TIA = "v(xdut.xch.xcore.vdd_tia)"


class BenchError(Exception):
    pass


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def _without_includes(path):
    return "".join(line for line in path.open() if not line.lower().startswith(".include"))


def chain_netlist(header, cells, mismatch=False):
    """Models, cells, top level and bench rig for the model's decks. The
    sign-off netlist carries the cells, so the top level and the rig are
    taken without their own includes."""
    text = Path(header).read_text()
    if mismatch:
        text, switched = re.subn(r"(?im)^\.param\s+mc_mm_switch\s*=\s*0\s*$",
                                 ".param MC_MM_SWITCH=1", text)
        text, unseeded = re.subn(r"(?im)^(\.options?\b.*?)\s+seed\s*=\s*\d+", r"\1", text)
        if switched != 1 or unseeded != 1:
            raise BenchError("header: no MC_MM_SWITCH or seed option to set for mismatch")
    return "\n".join([
        f"* Chain for the model's runs{' with mismatch' if mismatch else ''}",
        text,
        f".include {cells}",
        _without_includes(ROOT / "ip" / "channel.spice"),
        _without_includes(ROOT / "ip" / "gretil.spice"),
        (ROOT / "bench" / "loads.spice").read_text(),
        _without_includes(ROOT / "bench" / "rig.spice"),
    ])


def simulate(folder, decks):
    """Runs the decks a few at a time, one ngspice thread each."""
    failed = []
    for first in range(0, len(decks), PARALLEL_DECKS):
        running = []
        for deck in decks[first:first + PARALLEL_DECKS]:
            log = open(folder / f"{deck}.log", "w")
            process = subprocess.Popen(["ngspice", "-b", str(DECKS / f"{deck}.sp")],
                                       cwd=folder, stdout=log, stderr=subprocess.STDOUT)
            running.append((deck, process, log))
        for deck, process, log in running:
            process.wait()
            log.close()
            text = (folder / f"{deck}.log").read_text(errors="replace")
            errors = [line for line in text.splitlines() if re.match(r"\s*error", line, re.I)]
            if process.returncode != 0 or errors:
                failed.append(f"{deck}: exit {process.returncode}; {errors[:3]}")
    if failed:
        raise BenchError("simulation failed: " + "; ".join(failed))


# ---------------------------------------------------------------------------
# Fits
# ---------------------------------------------------------------------------

def ac_nodes(path):
    plot = raw.read_plot(path, "AC")
    f = plot.scale.real
    out = plot["v(outp)"] - plot["v(outn)"]
    return f, plot["v(xdut.xch.tia_out)"], plot["v(xdut.xch.ref)"], out


def chain_from(path):
    f, tia, ref, out = ac_nodes(path)
    chain = fit_chain(f, tia, ref, out, BANDS)
    check = (f >= CHECK_BAND[0]) & (f <= CHECK_BAND[1])
    return chain, fit_error_db(chain.zt, f[check], out[check])


def uniform(plot, names, step):
    t = plot.scale.real
    grid = np.arange(t[0], t[-1], step)
    values = [np.interp(grid, t, plot[name].real) for name in names]
    return grid, values


def differential(path):
    plot = raw.read_plot(path, "Transient")
    return plot.scale.real, (plot["v(outp)"] - plot["v(outn)"]).real


def single_return(path, names, amplitude):
    """A single-return run on the model's grid, each node from its quiet
    baseline, with the return's current."""
    t, values = uniform(raw.read_plot(path, "Transient"), names, STEP)
    values = [v - measure.baseline(t, v, *QUIET_BASE) for v in values]
    return t, returns_current(t, np.array([FIT_START]), np.array([amplitude])), values


# ---------------------------------------------------------------------------
# Judged cases
# ---------------------------------------------------------------------------

def recovered(t, out, start, window=(0.0, READ_WINDOW)):
    """Peak of a return over the quiet baseline, which a large return's
    wake may take below zero."""
    peak = measure.peak(t, out, start + window[0], start + window[1])[1]
    return peak - measure.baseline(t, out, *QUIET_BASE)


def isolated(t, out):
    """The isolated return must be a valid pulse."""
    return measure.pulse_amplitude(t, out, QUIET_BASE, (ISOLATED, ISOLATED + READ_WINDOW))


def replay(chain, returns, span):
    t = np.arange(0, span, STEP)
    starts, amplitudes = (np.array(values) for values in zip(*returns))
    return t, chain.output(returns_current(t, starts, amplitudes), STEP)


def two_pulse(chain, start):
    return replay(chain, [(ISOLATED, SMALL), (LARGE_START, LARGE), (start, SMALL)],
                  start + READ_WINDOW)


def after_overload(chain, start):
    return replay(chain, [(OVERLOAD_START, OVERLOAD), (start, SMALL)], start + PEAK_WINDOW[1])


def judged(folder, chain, linear):
    """Model and linear control against the transistors. The two-pulse
    errors are over the transistors' recovered amplitude. After overload
    the recovered amplitude passes through zero, so those errors are over
    the transistors' isolated amplitude, the largest gap's error counting,
    and the peak is read where an isolated return peaks, because at the
    slow corners the large return's own falling edge reaches into the
    first 2 ns after a 10 ns gap."""
    figures = {}
    t, out = differential(folder / "model_two_pulse.raw")
    first = isolated(t, out)
    figures["isolated_spice_mv"] = first * 1e3
    figures["isolated_model_mv"] = isolated(*two_pulse(chain, TWO_PULSE[""])) * 1e3

    for suffix, start in TWO_PULSE.items():
        t, out = differential(folder / f"model_two_pulse{suffix}.raw")
        spice = recovered(t, out, start)
        model = recovered(*two_pulse(chain, start), start)
        control = recovered(*two_pulse(linear, start), start)
        figures[f"recovered{suffix}_spice_mv"] = spice * 1e3
        figures[f"recovered{suffix}_model_mv"] = model * 1e3
        figures[f"recovery{suffix}_error_pct"] = 100 * abs(model - spice) / spice
        figures[f"linear{suffix}_error_pct"] = 100 * abs(control - spice) / spice
    t, out = two_pulse(chain, TWO_PULSE[""])
    figures["recovery_ratio"] = recovered(t, out, TWO_PULSE[""]) / isolated(t, out)

    errors, controls = [], []
    for name, gap in OVERLOAD_GAPS.items():
        start = OVERLOAD_START + RETURN_LENGTH + gap
        t, out = differential(folder / f"model_after_{name}.raw")
        spice = recovered(t, out, start, PEAK_WINDOW)
        model = recovered(*after_overload(chain, start), start, PEAK_WINDOW)
        control = recovered(*after_overload(linear, start), start, PEAK_WINDOW)
        figures[f"after_{name}_spice_mv"] = spice * 1e3
        figures[f"after_{name}_model_mv"] = model * 1e3
        figures[f"after_{name}_linear_mv"] = control * 1e3
        errors.append(100 * abs(model - spice) / first)
        controls.append(100 * abs(control - spice) / first)
    figures["overload_error_pct"] = max(errors)
    figures["linear_overload_error_pct"] = max(controls)
    return figures


# ---------------------------------------------------------------------------
# Return train
# ---------------------------------------------------------------------------

def train(chain, offsets, density, zt10):
    """Each part gets its own offset, measures its baseline over a quiet
    stretch before the first shot, and sets its threshold THRESHOLD above
    it, referred to the input by the 10 MHz transimpedance. A share of the
    larger returns are raised to OVERLOAD, each one where the next return
    leaves room for a small return DEAD_GAPS after its end. Those small
    returns are counted apart, and so are the other small returns that
    follow an overload within OVERLOAD_WAKE."""
    rng = np.random.default_rng(TRAIN_SEED)
    f_noise, s_noise = density
    counts = dict.fromkeys(["found", "small", "found_after", "small_after", "found_dead",
                            "small_dead", "overloads", "false_alarms", "returns"], 0)
    clear = RETURN_LENGTH + DEAD_GAPS[1] + SPACING
    duration = 0.0
    spread = []
    for offset in offsets:
        starts, amplitudes = return_train(rng, SHOTS_PER_PART, SHOT_PERIOD, SMALL,
                                          (2 * SMALL, LARGE), SPACING,
                                          (SMALL_PER_SHOT, LARGE_PER_SHOT))
        following = np.diff(starts, append=np.inf)
        larger = np.flatnonzero((amplitudes != SMALL) & (following >= clear))
        chosen = rng.choice(larger, int(round(OVERLOAD_SHARE * len(amplitudes))), replace=False)
        amplitudes[chosen] = OVERLOAD
        dead = starts[chosen] + RETURN_LENGTH + rng.uniform(*DEAD_GAPS, len(chosen))
        regular = len(starts)
        starts = np.concatenate([starts, dead]) + QUIET
        amplitudes = np.concatenate([amplitudes, np.full(len(dead), SMALL)])
        t = np.arange(0, QUIET + SHOTS_PER_PART * SHOT_PERIOD, TRAIN_STEP)
        out = chain.output(returns_current(t, starts, amplitudes), TRAIN_STEP)
        hiss = noise(rng, len(t), TRAIN_STEP, f_noise, s_noise)
        spread.append(np.std(hiss))
        out += offset + hiss

        base = measure.baseline(t, out, 0.1 * QUIET, 0.9 * QUIET)
        hit, false_alarms = detected(t, out, base + THRESHOLD * zt10, starts, MATCH_WINDOW)
        in_dead = np.arange(len(starts)) >= regular
        small = (amplitudes == SMALL) & ~in_dead
        overloads = np.sort(starts[amplitudes == OVERLOAD])
        latest = np.searchsorted(overloads, starts, side="left") - 1
        since = starts - overloads[np.maximum(latest, 0)]
        after = small & (latest >= 0) & (since <= OVERLOAD_WAKE)
        counts["found"] += int(hit[small].sum())
        counts["small"] += int(small.sum())
        counts["found_after"] += int(hit[after].sum())
        counts["small_after"] += int(after.sum())
        counts["found_dead"] += int(hit[in_dead].sum())
        counts["small_dead"] += int(in_dead.sum())
        counts["overloads"] += len(overloads)
        counts["false_alarms"] += false_alarms
        counts["returns"] += len(starts)
        duration += t[-1]
    return counts, duration, float(np.mean(spread))


def dead_time(chain, density, zt10):
    """Detection of a small return against its gap after the end of an
    overload, each gap of DEAD_SWEEP with DEAD_TRIALS seeded noise records
    and the train's threshold and matching. The model runs at the fit
    step, which follows the release edge, and is then read at the train's
    step. The dead time is the shortest gap from which every longer gap of
    the sweep is detected at DEAD_TARGET or better, or None where the
    longest gap still falls short. The part's offset moves the output and its threshold alike, so
    it is left out."""
    rng = np.random.default_rng(DEAD_SEED)
    f_noise, s_noise = density
    rates = []
    for gap in DEAD_SWEEP:
        start = OVERLOAD_START + RETURN_LENGTH + gap
        t, out = replay(chain, [(OVERLOAD_START, OVERLOAD), (start, SMALL)],
                        start + MATCH_WINDOW + TRAIN_STEP)
        t, out = t[::DECIMATE], out[::DECIMATE]
        hiss = noise(rng, DEAD_TRIALS * len(t), TRAIN_STEP, f_noise, s_noise)
        records = out + hiss.reshape(DEAD_TRIALS, len(t))
        above = records > THRESHOLD * zt10
        rising = above[:, 1:] & ~above[:, :-1]
        inside = (t[1:] > start) & (t[1:] <= start + MATCH_WINDOW)
        rates.append(float(np.mean(rising[:, inside].any(axis=1))))
    rates = np.array(rates)
    short = np.flatnonzero(rates < DEAD_TARGET)
    if len(short) and short[-1] == len(rates) - 1:
        return None, rates
    return (DEAD_SWEEP[short[-1] + 1] if len(short) else DEAD_SWEEP[0]), rates


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def run():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    (folder / "chain.spice").write_text(chain_netlist(header, cells))
    (folder / "chain_mismatch.spice").write_text(chain_netlist(header, cells, mismatch=True))
    simulate(folder, ["two_pulse", "after_overload", "linear", "offset", "tia_limit", "gain_clip"])
    figures = {}

    # Poles, filter and gain from the small-signal runs
    chain, error_high = chain_from(folder / "model_ac_high.raw")
    chain_low, error_low = chain_from(folder / "model_ac_low.raw")
    zt10 = abs(chain.zt(10e6))
    figures["zt_high_dbohm"] = 20 * np.log10(zt10)
    figures["zt_low_dbohm"] = 20 * np.log10(abs(chain_low.zt(10e6)))
    figures["fit_error_db"] = max(error_high, error_low)
    grid = np.geomspace(1e3, 3e9, 2000)
    figures["bw_high_mhz"] = measure.f3db(grid, chain.zt(grid), 10e6, "high") / 1e6
    figures["fl_high_khz"] = measure.f3db(grid, chain.zt(grid), 10e6, "low") / 1e3

    # Slow settling of the step, where the low range's doublet shows
    figures["low_settling_pct"] = settling_pct(chain_low, 20e-9, 300e-9)
    figures["high_settling_pct"] = settling_pct(chain, 20e-9, 300e-9)

    # TIA hold, rail and tail from returns that overload the TIA, then the
    # gain stages' clip from returns that overload them alone
    tia_runs, rail_runs = [], []
    for name, amplitude in TIA_RETURNS.items():
        t, current, (tia_out, rail) = single_return(folder / f"model_tia_{name}.raw",
                                                    [TIA_OUT, VDD_TIA], amplitude)
        tia_runs.append((t, current, tia_out))
        rail_runs.append((t, current, rail))
    fit_tia_hold(chain, tia_runs, DRAINS, RELEASES)
    fit_rail(chain, rail_runs, RAILS)
    fit_tia_tail(chain, tia_runs, TAILS)
    runs = []
    for name, amplitude in CLIP_RETURNS.items():
        t, current, (outp, outn) = single_return(folder / f"model_clip_{name}.raw",
                                                 ["v(outp)", "v(outn)"], amplitude)
        runs.append((t, current, outp - outn))
    fit_clip(chain, runs, CLIP_WINDOW)
    figures["tia_limit_ua"] = chain.tia_limit * 1e6
    figures["tia_store_pc"] = chain.tia_store * 1e12
    figures["tia_tail_mv_per_pc_ns"] = chain.tia_tail_gain * 1e-18
    figures["tia_tail_ns"] = chain.tia_tail_tau * 1e9
    figures["tia_drain_ns"] = chain.tia_drain * 1e9
    figures["tia_release_ns"] = chain.tia_release * 1e9
    figures["rail_ns"] = chain.rail_tau * 1e9
    figures["rail_rise_mv"] = chain.rail_rise * 1e3
    figures["tia_follow"] = chain.tia_follow
    figures["clip_mv"] = chain.clip * 1e3

    # Model and linear control against the transistors' judged runs
    figures.update(judged(folder, chain, chain.linear()))

    # Noise density and offset
    plot = raw.read_plot(folder / "model_noise.raw", "Noise")
    f_noise, s_noise = plot.scale.real, plot["onoise_spectrum"].real
    figures["noise_in_na"] = np.sqrt(np.trapezoid(s_noise ** 2, f_noise)) / zt10 * 1e9
    plot = raw.read_plot(folder / "model_offset.raw")
    offsets = plot["offset"].real
    if len(offsets) != 10:
        raise BenchError(f"offset run: {len(offsets)} samples, not 10")
    figures["offset_sigma_ua"] = np.std(offsets / plot["zt"].real, ddof=1) * 1e6

    # Long return train over the ten mismatch parts
    counts, duration, spread = train(chain, offsets, (f_noise, s_noise), zt10)
    if counts["small_after"] == 0 or counts["small_dead"] == 0:
        raise BenchError("return train: no small return follows an overload")
    figures["train_noise_in_na"] = spread / zt10 * 1e9
    figures["detect_pct"] = 100 * counts["found"] / counts["small"]
    figures["detect_overload_pct"] = 100 * counts["found_after"] / counts["small_after"]
    figures["detect_overload_count"] = counts["small_after"]
    figures["detect_dead_pct"] = 100 * counts["found_dead"] / counts["small_dead"]
    figures["detect_dead_count"] = counts["small_dead"]
    figures["false_alarms_per_ns"] = counts["false_alarms"] / (duration * 1e9)
    figures["false_alarms"] = counts["false_alarms"]
    figures["small_returns"] = counts["small"]
    figures["overload_returns"] = counts["overloads"]
    figures["returns"] = counts["returns"]
    figures["train_ns"] = duration * 1e9

    # Dead time after an overload
    # A chain that never recovers within the sweep has no dead time, so the
    # sweep's end and the detection there are printed instead.
    gap, rates = dead_time(chain, (f_noise, s_noise), zt10)
    if gap is None:
        figures["dead_time_beyond_ns"] = DEAD_SWEEP[-1] * 1e9
        figures["dead_sweep_end_pct"] = 100 * rates[-1]
    else:
        figures["dead_time_ns"] = gap * 1e9
    figures["dead_time_trials"] = DEAD_TRIALS

    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    figures["cpu_s"] = sum(u.ru_utime + u.ru_stime for u in usage)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        run()
    except (BenchError, ModelError, measure.MeasureError, raw.RawError, KeyError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
