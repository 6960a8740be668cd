# ---------------------------------------------------------------------------
# datasheet.py    Datasheet curves and user figures
# ---------------------------------------------------------------------------

import argparse
import math
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from gretil import measure, raw

CONFIG  = "bench/datasheet.toml"
RUNS    = Path("build/signoff/datasheet")
FIGURES = Path("doc")

TYPICAL = "tt"
BOUNDS  = ["tt", "ss_hot", "ff_hot"]
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]

# Bench and the corners it runs at
BENCHES = {
    "ds_ac":          BOUNDS,
    "ds_noise":       [TYPICAL],
    "ds_step":        [TYPICAL],
    "ds_recovery":    [TYPICAL],
    "ds_supply":      [TYPICAL],
    "ds_compression": CORNERS,
    "ds_overload":    CORNERS,
    "ds_ambient":     CORNERS,
}

# Return timing of compression.sp
COMPRESSION_START   = 10e-9
COMPRESSION_SPACING = 25e-9
COMPRESSION_HIGH_UA = [0.5, 2, 3, 4, 5, 6, 7, 8, 10, 20, 40, 70]
COMPRESSION_LOW_UA  = [5 * amplitude for amplitude in COMPRESSION_HIGH_UA]

# Probe timing of overload.sp
OVERLOAD_START    = 20e-9
ISOLATED_START    = 5e-9
EVEN_DELAYS       = [10e-9 + 10e-9 * k for k in range(8)]
ODD_DELAYS        = [5e-9 + 10e-9 * k for k in range(9)]
RECOVERY_BAND     = 0.2

# Limits that the ambient-light figure holds
ZT_HIGH_WINDOW = (78.0, 82.0)
RATIO_WINDOW   = (13.6, 14.4)

WIDTH, HEIGHT, DPI = 6.4, 4.0, 100
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:purple",
           "ff_cold": "tab:green", "ff_hot": "tab:red"}


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def simulate(bench, corners, cores):
    out = RUNS / bench
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners),
               "--samples", "0", "-j", str(cores), "--out", str(out)]
    print("$", " ".join(command), flush=True)
    result = subprocess.run(command)
    if result.returncode != 0:
        sys.exit(f"signoff sim {bench} ended with exit code {result.returncode}")


def run_folder(bench, corner):
    folder = RUNS / bench / "spec" / bench / corner
    if not folder.is_dir():
        raise FileNotFoundError(f"no run folder {folder}; run without --no-sim first")
    return folder


def plot_of(bench, corner, name):
    return raw.read_plot(run_folder(bench, corner) / name)


def real(plot, name):
    return np.real(plot[name])


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

class Figures:
    def __init__(self):
        self.rows = []

    def add(self, name, corner, value, unit, source="extracted"):
        self.rows.append((name, corner, value, unit, source))

    def show(self):
        print()
        print(f"{'figure':34} {'corner':8} {'value':>10}  {'unit':8} source")
        for name, corner, value, unit, source in self.rows:
            text = value if isinstance(value, str) else f"{value:10.4g}"
            print(f"{name:34} {corner:8} {text:>10}  {unit:8} {source}")


def new_axes():
    figure, axes = plt.subplots(figsize=(WIDTH, HEIGHT), dpi=DPI)
    return figure, axes


def save(figure, name):
    figure.tight_layout()
    path = FIGURES / name
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


# ---------------------------------------------------------------------------
# Transimpedance
# ---------------------------------------------------------------------------

def transimpedance(figures):
    figure, axes = new_axes()
    for corner in BENCHES["ds_ac"]:
        plot = plot_of("ds_ac", corner, "ac.raw")
        frequency = plot.scale
        for vector, label, style in (("zt_high", "high", "-"), ("zt_low", "low", "--")):
            response = plot[vector]
            zt = abs(measure.gain_at(frequency, response, 10e6))
            figures.add(f"{vector}_10mhz", corner, 20 * math.log10(zt), "dBOhm")
            figures.add(f"{vector}_bw", corner,
                        measure.f3db(frequency, response, 10e6, "high") / 1e6, "MHz")
            if vector == "zt_high":
                figures.add("zt_high_low_corner", corner,
                            measure.f3db(frequency, response, 10e6, "low") / 1e3, "kHz")
            axes.semilogx(frequency, 20 * np.log10(np.abs(response)), style,
                          color=COLOURS[corner], label=f"{label} range, {corner}")
    axes.set_xlim(1e3, 1e10)
    axes.set_ylim(30, 90)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Transimpedance (dBOhm)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, loc="lower center", ncol=2)
    save(figure, "transimpedance.png")


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------

def noise(figures):
    plot = plot_of("ds_noise", TYPICAL, "noise.raw")
    frequency = plot.scale
    density = real(plot, "in_density")
    output = real(plot, "vn_out")
    zt = real(plot, "zt")

    zt10 = abs(measure.gain_at(frequency, zt, 10e6))
    total = math.sqrt(np.trapezoid(output ** 2, frequency)) / zt10
    figures.add("noise_in_total", TYPICAL, total * 1e9, "nA rms")
    for f0, label in ((1e6, "1mhz"), (10e6, "10mhz"), (100e6, "100mhz")):
        value = abs(measure.gain_at(frequency, density, f0))
        figures.add(f"noise_density_{label}", TYPICAL, value * 1e12, "pA/rtHz")

    figure, axes = new_axes()
    axes.semilogx(frequency, density * 1e12, color=COLOURS[TYPICAL], label="high range, tt")
    axes.set_xlim(1e5, 1e9)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input-referred noise (pA/\u221aHz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, "noise.png")


# ---------------------------------------------------------------------------
# Step
# ---------------------------------------------------------------------------

def step(figures):
    figure, axes = new_axes()
    for name, label, current in (("step_high.raw", "high range, 1 uA", 1e-6),
                                  ("step_low.raw", "low range, 5 uA", 5e-6)):
        plot = plot_of("ds_step", TYPICAL, name)
        time = plot.scale
        vector = plot.variables[1]
        output = real(plot, vector)
        key = "high" if "high" in name else "low"

        base = measure.baseline(time, output, 2e-9, 9.5e-9)
        settled = measure.baseline(time, output, 30e-9, 50e-9)
        overshoot = measure.overshoot_pct(time, output, (10e-9, 30e-9), (30e-9, 50e-9),
                                          (2e-9, 9.5e-9))
        t10 = measure.edge_time(time, output, base + 0.1 * (settled - base), 10e-9, 30e-9)
        t90 = measure.edge_time(time, output, base + 0.9 * (settled - base), 10e-9, 30e-9)
        figures.add(f"step_{key}_overshoot", TYPICAL, overshoot, "%")
        figures.add(f"step_{key}_rise", TYPICAL, (t90 - t10) * 1e9, "ns")
        figures.add(f"step_{key}_zt", TYPICAL, (settled - base) / current / 1e3, "kOhm")

        style = "-" if key == "high" else "--"
        axes.plot(time * 1e9, (output - base) * 1e3, style, color=COLOURS[TYPICAL], label=label)
    axes.set_xlim(5, 30)
    axes.set_xlabel("Time (ns)")
    axes.set_ylabel("OUTP - OUTN (mV)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="lower right")
    save(figure, "step.png")


# ---------------------------------------------------------------------------
# Two-pulse recovery
# ---------------------------------------------------------------------------

def recovery(figures):
    plot = plot_of("ds_recovery", TYPICAL, "recovery.raw")
    time = plot.scale
    output = real(plot, "vd")
    base = (2e-9, 9.5e-9)
    level = measure.baseline(time, output, *base)

    first = measure.pulse_amplitude(time, output, base, (10e-9, 25e-9))
    second = measure.pulse_amplitude(time, output, base, (60e-9, 75e-9))
    figures.add("small_return", TYPICAL, first * 1e3, "mV")
    figures.add("recovery_ratio", TYPICAL, second / first, "")

    figure, (whole, detail) = plt.subplots(1, 2, figsize=(WIDTH, HEIGHT), dpi=DPI)
    whole.plot(time * 1e9, (output - level) * 1e3, color=COLOURS[TYPICAL], label="tt")
    whole.set_xlim(0, 80)
    whole.set_xlabel("Time (ns)")
    whole.set_ylabel("OUTP - OUTN (mV)")
    whole.set_title("1.4, 70 and 1.4 uApp returns", fontsize=9)
    whole.grid(True, alpha=0.3)
    whole.legend(fontsize=8)

    # Both small returns on one time axis from their own starts
    for start, label, style in ((10e-9, "isolated", "--"), (60e-9, "20 ns after 70 uApp", "-")):
        inside = (time >= start - 2e-9) & (time <= start + 15e-9)
        detail.plot((time[inside] - start) * 1e9, (output[inside] - level) * 1e3, style,
                    color=COLOURS[TYPICAL], label=label)
    detail.set_xlabel("Time from return (ns)")
    detail.set_ylabel("OUTP - OUTN (mV)")
    detail.set_title("Small returns", fontsize=9)
    detail.grid(True, alpha=0.3)
    detail.legend(fontsize=8)
    save(figure, "recovery.png")


# ---------------------------------------------------------------------------
# Supply rejection
# ---------------------------------------------------------------------------

def supply(figures):
    plot = plot_of("ds_supply", TYPICAL, "supply.raw")
    frequency = plot.scale
    rejection = real(plot, "psrr_uav")
    figures.add("supply_rejection_1mhz", TYPICAL,
                abs(measure.gain_at(frequency, rejection, 1e6)), "uA/V")
    _, below = measure.window(frequency, rejection, 1e5, 1e7)
    figures.add("supply_rejection_max_10mhz", TYPICAL, float(np.max(below)), "uA/V")

    figure, axes = new_axes()
    axes.loglog(frequency, rejection, color=COLOURS[TYPICAL], label="high range, tt")
    axes.set_xlim(1e5, 1e9)
    axes.set_xlabel("Ripple frequency (Hz)")
    axes.set_ylabel("Output over 10 MHz transimpedance (uA/V)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, "supply_rejection.png")


# ---------------------------------------------------------------------------
# Compression
# ---------------------------------------------------------------------------

def return_gains(time, output, amplitudes):
    gains = []
    for k, amplitude in enumerate(amplitudes):
        start = COMPRESSION_START + k * COMPRESSION_SPACING
        height = measure.pulse_amplitude(time, output, (start - 3e-9, start - 0.2e-9),
                                         (start, start + 12e-9))
        gains.append(height / (amplitude * 1e-6))
    return np.array(gains)


def compression_point(amplitudes, relative_db):
    """Amplitude where the gain has fallen 1 dB, interpolated in log amplitude."""
    below = np.flatnonzero(relative_db <= -1.0)
    if not len(below):
        return None
    k = below[0]
    fraction = (-1.0 - relative_db[k - 1]) / (relative_db[k] - relative_db[k - 1])
    log_amplitude = (math.log10(amplitudes[k - 1])
                     + fraction * (math.log10(amplitudes[k]) - math.log10(amplitudes[k - 1])))
    return 10 ** log_amplitude


def compression(figures):
    figure, axes = new_axes()
    for key, amplitudes, style in (("high", COMPRESSION_HIGH_UA, "-"),
                                   ("low", COMPRESSION_LOW_UA, "--")):
        points = {}
        for corner in BENCHES["ds_compression"]:
            plot = plot_of("ds_compression", corner, f"compression_{key}.raw")
            gains = return_gains(plot.scale, real(plot, f"vd_{key}"), amplitudes)
            relative_db = 20 * np.log10(gains / gains[0])
            point = compression_point(amplitudes, relative_db)
            if point is None:
                figures.add(f"input_1db_{key}", corner, f">{amplitudes[-1]:g}", "uApp")
            else:
                points[corner] = point
                figures.add(f"input_1db_{key}", corner, point, "uApp")
            if corner == TYPICAL or corner in BOUNDS:
                axes.semilogx(amplitudes, relative_db, style, marker=".",
                              color=COLOURS[corner], label=f"{key} range, {corner}")
        if points:
            corner, value = measure.worst(points, "min")
            figures.add(f"input_1db_{key}_worst", corner, value, "uApp")
    axes.axhline(-1.0, color="grey", linewidth=0.8)
    axes.set_xlabel("Return amplitude, 3 ns (uApp)")
    axes.set_ylabel("Peak gain against small return (dB)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, loc="lower left")
    save(figure, "compression.png")


# ---------------------------------------------------------------------------
# Overload recovery
# ---------------------------------------------------------------------------

def probe_ratios(corner):
    alone = plot_of("ds_overload", corner, "overload_alone.raw")
    quiet = measure.baseline(alone.scale, real(alone, "vd_alone"), 2e-9, 4.5e-9)

    ratios, shifted = {}, {}
    isolated = None
    for name, vector, delays in (("overload_even.raw", "vd_even", EVEN_DELAYS),
                                 ("overload_odd.raw", "vd_odd", ODD_DELAYS)):
        plot = plot_of("ds_overload", corner, name)
        time = plot.scale
        probe = real(plot, vector)
        total = probe + np.interp(time, alone.scale, real(alone, "vd_alone")) - quiet
        height = measure.pulse_amplitude(time, probe, (2e-9, 4.5e-9),
                                         (ISOLATED_START, ISOLATED_START + 10e-9))
        isolated = height if isolated is None else isolated
        for delay in delays:
            start = OVERLOAD_START + delay
            ratios[delay] = measure.pulse_amplitude(time, probe, (start - 1.5e-9, start),
                                                    (start, start + 8e-9)) / isolated
            _, top = measure.peak(time, total, start, start + 8e-9)
            shifted[delay] = top / isolated

    end = measure.baseline(alone.scale, real(alone, "vd_alone"), 110e-9, 120e-9) - quiet
    return isolated, dict(sorted(ratios.items())), dict(sorted(shifted.items())), end


def recovery_time(ratios):
    """Delay after which every probe stays within the band, interpolated linearly."""
    delays = list(ratios)
    outside = [d for d in delays if abs(ratios[d] - 1) > RECOVERY_BAND]
    if not outside:
        return None
    last = outside[-1]
    if last == delays[-1]:
        raise measure.MeasureError("the probes never come back within the band")
    following = delays[delays.index(last) + 1]
    edge = 1 - RECOVERY_BAND if ratios[last] < 1 else 1 + RECOVERY_BAND
    fraction = (edge - ratios[last]) / (ratios[following] - ratios[last])
    return last + fraction * (following - last)


def overload(figures):
    figure, axes = new_axes()
    times = {}
    for corner in BENCHES["ds_overload"]:
        isolated, ratios, shifted, end = probe_ratios(corner)
        delay = recovery_time(ratios)
        if delay is None:
            figures.add("overload_recovery", corner, f"<{min(ratios) * 1e9:g}", "ns")
        else:
            times[corner] = delay * 1e9
            figures.add("overload_recovery", corner, delay * 1e9, "ns")
        figures.add("overload_baseline_shift", corner, 100 * end / isolated, "% of 1.4 uApp")
        axes.plot(np.array(list(ratios)) * 1e9, list(ratios.values()), marker=".",
                  color=COLOURS[corner], label=corner)
        if corner == TYPICAL:
            axes.plot(np.array(list(shifted)) * 1e9, list(shifted.values()), ":", marker=".",
                      color=COLOURS[corner], label="tt, from quiet baseline")
    if times:
        corner, value = measure.worst(times, "max")
        figures.add("overload_recovery_worst", corner, value, "ns")
    for edge in (1 - RECOVERY_BAND, 1 + RECOVERY_BAND):
        axes.axhline(edge, color="grey", linewidth=0.8)
    axes.set_ylim(0, 1.3)
    axes.set_xlabel("Delay after 700 uApp return (ns)")
    axes.set_ylabel("1.4 uApp return over isolated")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="lower right")
    save(figure, "overload.png")


# ---------------------------------------------------------------------------
# DC photocurrent
# ---------------------------------------------------------------------------

def tolerance(current, values, window):
    """Largest current before the first level outside the window, interpolated."""
    low, high = window
    inside = (values >= low) & (values <= high)
    if not inside[0]:
        raise measure.MeasureError("the figure is outside its window with no DC photocurrent")
    if inside.all():
        return None
    k = int(np.flatnonzero(~inside)[0])
    edge = low if values[k] < low else high
    fraction = (edge - values[k - 1]) / (values[k] - values[k - 1])
    return float(current[k - 1] + fraction * (current[k] - current[k - 1]))


def ambient(figures):
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH, HEIGHT), dpi=DPI)
    limits = {}
    for corner in BENCHES["ds_ambient"]:
        plot = plot_of("ds_ambient", corner, "ambient.raw")
        current = plot.scale
        zt = real(plot, "zt_high_dbohm")
        ratio = real(plot, "range_ratio_db")
        bounds = [tolerance(current, zt, ZT_HIGH_WINDOW), tolerance(current, ratio, RATIO_WINDOW)]
        found = [b for b in bounds if b is not None]
        if found:
            limits[corner] = min(found)
            figures.add("dc_photocurrent_max", corner, min(found), "uA")
        else:
            figures.add("dc_photocurrent_max", corner, f">{current[-1]:g}", "uA")
        upper.plot(current, zt, marker=".", color=COLOURS[corner], label=corner)
        lower.plot(current, ratio, marker=".", color=COLOURS[corner], label=corner)
    if limits:
        corner, value = measure.worst(limits, "min")
        figures.add("dc_photocurrent_max_worst", corner, value, "uA")
    for axes, window, label in ((upper, ZT_HIGH_WINDOW, "High range (dBOhm)"),
                                (lower, RATIO_WINDOW, "Range ratio (dB)")):
        for edge in window:
            axes.axhline(edge, color="grey", linewidth=0.8)
        axes.set_ylabel(label, fontsize=8)
        axes.grid(True, alpha=0.3)
    lower.set_xlabel("DC photocurrent (uA)")
    upper.legend(fontsize=7, ncol=5, loc="lower left")
    save(figure, "ambient.png")


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(prog="python -m gretil.datasheet")
    parser.add_argument("--no-sim", action="store_true",
                        help="draw from the runs already in build/signoff/datasheet")
    parser.add_argument("-j", type=int, default=2, help="cores for each signoff sim")
    arguments = parser.parse_args()

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True, check=True).stdout.strip()
    print(f"commit {commit}{' with uncommitted changes' if dirty else ''}")

    if not arguments.no_sim:
        for bench, corners in BENCHES.items():
            simulate(bench, corners, arguments.j)

    figures = Figures()
    FIGURES.mkdir(exist_ok=True)
    for draw in (transimpedance, noise, step, recovery, supply, compression, overload, ambient):
        draw(figures)
    figures.show()


if __name__ == "__main__":
    main()
