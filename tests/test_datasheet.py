# ---------------------------------------------------------------------------
# test_datasheet.py    Known answers of the datasheet figures
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from gretil import datasheet, measure, raw


def returns(amplitudes, gains, sign=1):
    """A train of smooth 4 ns pulses at the compression bench's timing."""
    time = np.linspace(0, 320e-9, 32001)
    output = np.zeros_like(time)
    for k, (amplitude, gain) in enumerate(zip(amplitudes, gains)):
        start = datasheet.COMPRESSION_START + k * datasheet.COMPRESSION_SPACING
        phase = (time - start - 1e-9) / 4e-9
        inside = (phase >= 0) & (phase <= 1)
        output[inside] += sign * amplitude * 1e-6 * gain * np.sin(math.pi * phase[inside]) ** 2
    return time, output


# ---------------------------------------------------------------------------
# Compression
# ---------------------------------------------------------------------------

def test_return_gains_known():
    amplitudes = datasheet.COMPRESSION_HIGH_UA
    gains = [10e3 / (1 + 0.05 * amplitude) for amplitude in amplitudes]
    found = datasheet.return_gains(*returns(amplitudes, gains), amplitudes)
    assert found == pytest.approx(gains, rel=1e-3)


def test_return_gains_swapped_sign_fails():
    amplitudes = datasheet.COMPRESSION_HIGH_UA
    gains = [10e3] * len(amplitudes)
    with pytest.raises(measure.MeasureError):
        datasheet.return_gains(*returns(amplitudes, gains, sign=-1), amplitudes)


def test_compression_point_known():
    amplitudes = [1, 2, 4, 8]
    relative_db = np.array([0, -0.5, -1.5, -3])
    point = datasheet.compression_point(amplitudes, relative_db)
    assert point == pytest.approx(2 * math.sqrt(2), rel=1e-9)


def test_compression_point_not_reached():
    assert datasheet.compression_point([1, 2, 4], np.array([0, -0.2, -0.9])) is None


# ---------------------------------------------------------------------------
# Input limit
# ---------------------------------------------------------------------------

def input_train(peaks):
    """IN at rest with one smooth bump of the given peak after each return."""
    time = np.linspace(0, 300e-9, 30001)
    level = np.full_like(time, 1.2)
    for k, peak in enumerate(peaks):
        start = datasheet.ABS_MAX_START + k * datasheet.ABS_MAX_SPACING
        phase = (time - start) / 6e-9
        inside = (phase >= 0) & (phase <= 1)
        level[inside] += (peak - 1.2) * np.sin(math.pi * phase[inside]) ** 2
    return time, level


def test_input_peaks_known():
    peaks = [1.6, 1.7, 1.8, 1.9, 2.1, 2.3, 2.6]
    assert datasheet.input_peaks(*input_train(peaks)) == pytest.approx(peaks, abs=1e-4)


def test_rated_current_known():
    rated = datasheet.rated_current([1, 2, 4], [1.75, 1.85, 2.05], 1.95)
    assert rated == pytest.approx(3.0, rel=1e-9)


def test_rated_current_order_of_rows():
    assert datasheet.rated_current([1, 2, 4], [1.75, 1.85, 2.05], 1.95) < \
        datasheet.rated_current([1, 2, 4], [1.65, 1.75, 2.05], 1.95)


def test_rated_current_falling_input_fails():
    with pytest.raises(measure.MeasureError):
        datasheet.rated_current([1, 2, 4], [2.05, 1.85, 1.75], 1.95)


def test_rated_current_over_at_first_return_fails():
    with pytest.raises(measure.MeasureError):
        datasheet.rated_current([1, 2, 4], [2.0, 2.1, 2.2], 1.95)


# ---------------------------------------------------------------------------
# Overload recovery
# ---------------------------------------------------------------------------

def test_recovery_time_from_below():
    ratios = {5e-9: 0.2, 10e-9: 0.7, 15e-9: 0.95, 20e-9: 1.0}
    assert datasheet.recovery_time(ratios) == pytest.approx(12e-9, rel=1e-9)


def test_recovery_time_from_above():
    ratios = {5e-9: 1.5, 10e-9: 1.1, 15e-9: 1.0}
    assert datasheet.recovery_time(ratios) == pytest.approx(8.75e-9, rel=1e-9)


def test_recovery_time_inside_from_the_start():
    assert datasheet.recovery_time({5e-9: 0.9, 10e-9: 1.0}) is None


def test_recovery_time_never_back_fails():
    with pytest.raises(measure.MeasureError):
        datasheet.recovery_time({5e-9: 0.5, 10e-9: 0.6})


# ---------------------------------------------------------------------------
# DC photocurrent
# ---------------------------------------------------------------------------

def test_tolerance_leaves_below():
    current = np.array([0, 10, 20, 30])
    values = np.array([80, 80.5, 79, 77])
    assert datasheet.tolerance(current, values, (78, 82)) == pytest.approx(25, rel=1e-9)


def test_tolerance_leaves_above():
    current = np.array([0, 10, 20])
    values = np.array([80, 81, 83])
    assert datasheet.tolerance(current, values, (78, 82)) == pytest.approx(15, rel=1e-9)


def test_tolerance_inside_throughout():
    assert datasheet.tolerance(np.array([0, 10]), np.array([80, 80]), (78, 82)) is None


def test_tolerance_outside_at_zero_fails():
    with pytest.raises(measure.MeasureError):
        datasheet.tolerance(np.array([0, 10]), np.array([77, 80]), (78, 82))


# ---------------------------------------------------------------------------
# Missing and garbled runs
# ---------------------------------------------------------------------------

def test_missing_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "RUNS", tmp_path)
    with pytest.raises(FileNotFoundError):
        datasheet.plot_of("ds_ac", "tt", "ac.raw")


def test_garbled_raw_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "RUNS", tmp_path)
    folder = tmp_path / "ds_ac" / "spec" / "ds_ac" / "tt"
    folder.mkdir(parents=True)
    (folder / "ac.raw").write_text("Title: cut short\nPlotname: AC Analysis\n")
    with pytest.raises(raw.RawError):
        datasheet.plot_of("ds_ac", "tt", "ac.raw")
