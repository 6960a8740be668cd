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
from gretil.model import (ModelError, detections, fit_chain, fit_error_db, fit_overload,
                          noise, return_train, returns_current, settling_pct)

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "bench" / "model"

# Returns and threshold
SMALL     = 1.4e-6
LARGE     = 70e-6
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

# Fit bands and steps
BANDS       = {"tia": (1e5, 5e9), "filter": (1e3, 1e7), "gain": (1e6, 5e9)}
CHECK_BAND  = (1e5, 3e9)
TAILS       = np.geomspace(0.5e-9, 50e-9, 41)
STEP        = 10e-12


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
        _without_includes(ROOT / "ip" / "gretil.spice"),
        (ROOT / "bench" / "loads.spice").read_text(),
        _without_includes(ROOT / "bench" / "rig.spice"),
    ])


def simulate(folder, decks):
    """Runs the decks side by side, one ngspice thread each."""
    running = []
    for deck in decks:
        log = open(folder / f"{deck}.log", "w")
        process = subprocess.Popen(["ngspice", "-b", str(DECKS / f"{deck}.sp")],
                                   cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        running.append((deck, process, log))
    failed = []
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
    return f, plot["v(xdut.tia_out)"], plot["v(xdut.ref)"], out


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


# ---------------------------------------------------------------------------
# Two-pulse run
# ---------------------------------------------------------------------------

TWO_PULSE = [(5e-9, SMALL), (25e-9, LARGE), (45e-9, SMALL)]


def two_pulse_amplitudes(t, out):
    """The isolated return must be a valid pulse. The recovered one is its
    peak over the quiet baseline, which a large wake may take below zero."""
    base = (1e-9, 4.5e-9)
    first = measure.pulse_amplitude(t, out, base, (5e-9, 20e-9))
    second = measure.peak(t, out, 45e-9, 60e-9)[1] - measure.baseline(t, out, *base)
    return first, second


# ---------------------------------------------------------------------------
# Return train
# ---------------------------------------------------------------------------

def train(chain, offsets, density, zt10):
    """Each part gets its own offset, measures its baseline over a quiet
    stretch before the first shot, and sets its threshold THRESHOLD above
    it, referred to the input by the 10 MHz transimpedance."""
    rng = np.random.default_rng(TRAIN_SEED)
    f_noise, s_noise = density
    found = total = false_alarms = returns = 0
    duration = 0.0
    spread = []
    for offset in offsets:
        starts, amplitudes = return_train(rng, SHOTS_PER_PART, SHOT_PERIOD, SMALL,
                                          (2 * SMALL, LARGE), SPACING,
                                          (SMALL_PER_SHOT, LARGE_PER_SHOT))
        starts = starts + QUIET
        t = np.arange(0, QUIET + SHOTS_PER_PART * SHOT_PERIOD, TRAIN_STEP)
        out = chain.output(returns_current(t, starts, amplitudes), TRAIN_STEP)
        hiss = noise(rng, len(t), TRAIN_STEP, f_noise, s_noise)
        spread.append(np.std(hiss))
        out += offset + hiss

        base = measure.baseline(t, out, 0.1 * QUIET, 0.9 * QUIET)
        hit, small, false = detections(t, out, base + THRESHOLD * zt10, starts,
                                       amplitudes, SMALL, MATCH_WINDOW)
        found += hit
        total += small
        false_alarms += false
        returns += len(starts)
        duration += t[-1]
    return found, total, false_alarms, returns, duration, float(np.mean(spread))


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def run():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    (folder / "chain.spice").write_text(chain_netlist(header, cells))
    (folder / "chain_mismatch.spice").write_text(chain_netlist(header, cells, mismatch=True))
    simulate(folder, ["linear", "offset", "overload", "two_pulse"])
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

    # Clip level and overload tail from the largest return alone
    plot = raw.read_plot(folder / "model_overload.raw", "Transient")
    t, (outp, outn) = uniform(plot, ["v(outp)", "v(outn)"], STEP)
    out = outp - outn
    out -= measure.baseline(t, out, 1e-9, 4.5e-9)
    current = returns_current(t, np.array([5e-9]), np.array([LARGE]))
    fit_overload(chain, t, current, out, during=(5e-9, 15e-9), after=18.5e-9, taus=TAILS)
    figures["clip_mv"] = chain.clip * 1e3
    figures["tail_ns"] = chain.tail_tau * 1e9
    figures["tail_gain"] = chain.tail_gain

    # Two-pulse: model against the transistors' own run
    t_spice, out_spice = differential(folder / "model_two_pulse.raw")
    first_spice, second_spice = two_pulse_amplitudes(t_spice, out_spice)
    t = np.arange(0, 60e-9, STEP)
    starts, amplitudes = zip(*TWO_PULSE)
    out_model = chain.output(returns_current(t, np.array(starts), np.array(amplitudes)), STEP)
    first_model, second_model = two_pulse_amplitudes(t, out_model)
    figures["isolated_spice_mv"] = first_spice * 1e3
    figures["isolated_model_mv"] = first_model * 1e3
    figures["recovered_spice_mv"] = second_spice * 1e3
    figures["recovered_model_mv"] = second_model * 1e3
    figures["recovery_error_pct"] = 100 * abs(second_model - second_spice) / second_spice
    figures["recovery_ratio"] = second_model / first_model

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
    found, total, false_alarms, returns, duration, spread = train(chain, offsets,
                                                                  (f_noise, s_noise), zt10)
    figures["train_noise_in_na"] = spread / zt10 * 1e9
    figures["detect_pct"] = 100 * found / total
    figures["false_alarms_per_ns"] = false_alarms / (duration * 1e9)
    figures["false_alarms"] = false_alarms
    figures["small_returns"] = total
    figures["returns"] = returns
    figures["train_ns"] = duration * 1e9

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
