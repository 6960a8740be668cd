# ---------------------------------------------------------------------------
# test_measure.py    Raw reader and measures on known responses
# ---------------------------------------------------------------------------

import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from gretil import measure, raw
from gretil.measure import MeasureError
from gretil.raw import RawError

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "rc_lowpass.sp"
FORMATS = ("binary", "ascii")

# Parts of the deck and their textbook answers
TAU       = 10e3 * 1.59e-12
F3DB      = 1 / (2 * math.pi * TAU)
DAMPING   = 0.3
OVERSHOOT = 100 * math.exp(-math.pi * DAMPING / math.sqrt(1 - DAMPING ** 2))
RISE      = 10.005e-9
FALL      = 310.015e-9
BASE      = (0, 10e-9)
SETTLED   = (250e-9, 310e-9)
PULSE     = (10e-9, 400e-9)


@pytest.fixture(scope="module")
def raw_files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    run = subprocess.run(["ngspice", "-b", str(DECK)], cwd=folder, capture_output=True, text=True)
    files = {form: folder / f"rc_{form}.raw" for form in FORMATS}
    if run.returncode or not all(path.exists() for path in files.values()):
        pytest.fail(f"ngspice failed on {DECK.name}:\n{run.stdout}\n{run.stderr}")
    return files


@pytest.fixture(params=FORMATS)
def path(request, raw_files):
    return raw_files[request.param]


@pytest.fixture
def tran(path):
    plot = raw.read_plot(path, "Transient")
    return plot.scale, plot["v(out)"], plot["v(rlc)"]


@pytest.fixture
def ac(path):
    plot = raw.read_plot(path, "AC")
    return plot.scale, plot["v(in)"], plot["v(out)"]


# ---------------------------------------------------------------------------
# Reader
# ---------------------------------------------------------------------------

def test_plots_in_order(path):
    plots = raw.read(path)
    assert [plot.name for plot in plots] == ["Transient Analysis", "AC Analysis", "Operating Point"]
    assert [plot.complex for plot in plots] == [False, True, False]
    assert plots[0].variables == ["time", "v(in)", "v(out)", "v(rlc)"]
    assert plots[1].variables == ["frequency", "v(in)", "v(out)", "v(rlc)"]
    assert [len(plot) for plot in plots[1:]] == [401, 1]
    assert plots[0].title.startswith("rc low-pass") and plots[0].date


def test_binary_and_ascii_agree(raw_files):
    for binary, ascii in zip(raw.read(raw_files["binary"]), raw.read(raw_files["ascii"])):
        assert binary.variables == ascii.variables
        assert np.allclose(binary.data, ascii.data, rtol=1e-13, atol=0)


def test_complex_ac_plot(ac):
    frequency, _, out = ac
    assert frequency.dtype == float and np.iscomplexobj(out)
    assert frequency[0] == pytest.approx(1e5) and frequency[-1] == pytest.approx(1e9)
    assert np.all(np.angle(out) < 0) and abs(out[0]) == pytest.approx(1, abs=1e-3)


def test_vector_names(path):
    plot = raw.read_plot(path, "transient")
    assert np.array_equal(plot["V(OUT)"], plot["v(out)"])
    with pytest.raises(RawError, match=rf"{path.name}.*no vector v\(nowhere\)"):
        plot["v(nowhere)"]


def test_plot_choice(path):
    assert raw.read_plot(path, "ac").name == "AC Analysis"
    assert raw.read_plot(path, "Operating").variables[0] == "v(in)"
    with pytest.raises(RawError, match="no Noise plot"):
        raw.read_plot(path, "Noise")
    with pytest.raises(RawError, match="3 plots and no kind"):
        raw.read_plot(path)


def test_one_plot_file(path, tmp_path):
    # A cut exactly between two plots leaves a whole, shorter file, so asking
    # for a lost plot must fail by name
    data = path.read_bytes()
    single = tmp_path / path.name
    single.write_bytes(data[:data.index(b"Title:", 1)])
    assert raw.read_plot(single).name == "Transient Analysis"
    with pytest.raises(RawError, match="no AC plot"):
        raw.read_plot(single, "AC")


def test_missing_file(tmp_path):
    with pytest.raises(RawError, match="absent.raw"):
        raw.read(tmp_path / "absent.raw")


# ---------------------------------------------------------------------------
# Truncated and garbled files
# ---------------------------------------------------------------------------

def data_start(data):
    return max(data.find(b"Binary:\n"), data.find(b"Values:\n")) + 8


def second_plot(data):
    return data.index(b"Title:", 1)


def overwrite(data, at, new):
    return data[:at] + new + data[at + len(new):]


CUTS = {
    "inside the title":         lambda data: 10,
    "inside the point count":   lambda data: data.index(b"No. Points") + 13,
    "inside the variables":     lambda data: data.index(b"v(out)") + 3,
    "at the data":              data_start,
    "inside the data":          lambda data: (data_start(data) + second_plot(data)) // 2,
    "3 bytes short of plot 1":  lambda data: second_plot(data) - 3,
    "inside the second header": lambda data: second_plot(data) + 40,
    "inside the last value":    lambda data: len(data) - 3,
}

HEADER_GARBLES = {
    "plot name field":  (lambda data: overwrite(data, data.index(b"Plotname") + 4, b"x"), "unknown header line"),
    "point count":      (lambda data: overwrite(data, data.index(b"No. Points: ") + 12, b"x"), "is not a count"),
    "variable count":   (lambda data: overwrite(data, data.index(b"No. Variables: 4") + 15, b"5"),
                         "expected variable 4 of 5"),
    "flags":            (lambda data: overwrite(data, data.index(b"Flags: ") + 7, b"q"), "not real or complex"),
    "variable index":   (lambda data: overwrite(data, data.index(b"\t2\tv(out)") + 1, b"7"), "expected variable 2"),
    "data keyword":     (lambda data: overwrite(data, data_start(data) - 7, b"x"), "unknown header line"),
    "next plot title":  (lambda data: overwrite(data, second_plot(data) + 1, b"x"),
                         "neither the end of the file nor a new plot|text after the last"),
}

VALUE_GARBLES = {
    "ascii exponent":   ("ascii", lambda data: overwrite(data, data.index(b"e", data.index(b"\n 5\t")), b"x"),
                         "is no real number"),
    "ascii comma":      ("ascii", lambda data: overwrite(data, data.index(b",", data.index(b"Values:", second_plot(data))), b";"),
                         "is no complex number"),
    "ascii index":      ("ascii", lambda data: overwrite(data, data.index(b"\n 7\t") + 2, b"8"),
                         "expected point 7"),
    "binary NaN":       ("binary", lambda data: overwrite(data, data_start(data) + 40, b"\xff" * 8),
                         "not finite at point 1"),
}


def assert_fails(source, data, tmp_path, words):
    broken = tmp_path / f"broken_{source.name}"
    broken.write_bytes(data)
    with pytest.raises(RawError, match=words) as caught:
        raw.read(broken)
    assert str(caught.value).startswith(str(broken))


@pytest.mark.parametrize("cut", CUTS)
def test_truncated_file_fails(path, tmp_path, cut):
    data = path.read_bytes()
    assert_fails(path, data[:CUTS[cut](data)], tmp_path, "the file ends")


@pytest.mark.parametrize("garble", HEADER_GARBLES)
def test_garbled_header_fails(path, tmp_path, garble):
    change, words = HEADER_GARBLES[garble]
    assert_fails(path, change(path.read_bytes()), tmp_path, words)


@pytest.mark.parametrize("garble", VALUE_GARBLES)
def test_garbled_values_fail(raw_files, tmp_path, garble):
    form, change, words = VALUE_GARBLES[garble]
    source = raw_files[form]
    assert_fails(source, change(source.read_bytes()), tmp_path, words)


def test_empty_file_fails(tmp_path):
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(RawError, match="empty"):
        raw.read(empty)


# ---------------------------------------------------------------------------
# Known RC and RLC responses
# ---------------------------------------------------------------------------

def test_rc_time_constant(tran):
    time, out, _ = tran
    base, final = measure.baseline(time, out, *BASE), measure.baseline(time, out, *SETTLED)
    assert measure.time_constant(time, out, RISE, base, final) == pytest.approx(TAU, rel=0.01)


def test_rc_edges(tran):
    time, out, _ = tran
    delay = TAU * math.log(2)
    assert measure.edge_time(time, out, 0.5, 0, 200e-9) - RISE == pytest.approx(delay, rel=0.01)
    assert measure.edge_time(time, out, 0.5, 200e-9, 400e-9, rising=False) - FALL == pytest.approx(delay, rel=0.01)


def test_rc_pulse_amplitude(tran):
    time, out, _ = tran
    assert measure.pulse_amplitude(time, out, BASE, PULSE) == pytest.approx(1, rel=0.01)


def test_rlc_overshoot(tran):
    time, _, rlc = tran
    found = measure.overshoot_pct(time, rlc, (10e-9, 40e-9), SETTLED, BASE)
    assert found == pytest.approx(OVERSHOOT, rel=0.01)


def test_rc_f3db(ac):
    frequency, source, out = ac
    assert measure.f3db(frequency, out, 1e5) == pytest.approx(F3DB, rel=0.01)
    assert measure.f3db(frequency, source - out, 1e9, side="low") == pytest.approx(F3DB, rel=0.01)


def test_rc_gain_at_corner(ac):
    frequency, _, out = ac
    gain = measure.gain_at(frequency, out, F3DB)
    assert abs(gain) == pytest.approx(math.sqrt(0.5), rel=0.01)
    assert math.degrees(np.angle(gain)) == pytest.approx(-45, abs=0.5)


# ---------------------------------------------------------------------------
# Swapped edges and signs
# ---------------------------------------------------------------------------

def test_swapped_pulse_fails(tran):
    time, out, _ = tran
    with pytest.raises(MeasureError, match="other way"):
        measure.pulse_amplitude(time, -out, BASE, PULSE)
    with pytest.raises(MeasureError, match="other way"):
        measure.pulse_amplitude(time, out, BASE, PULSE, sign=-1)
    assert measure.pulse_amplitude(time, -out, BASE, PULSE, sign=-1) == pytest.approx(1, rel=0.01)


def test_swapped_edge_fails(tran):
    time, out, _ = tran
    with pytest.raises(MeasureError, match="falls where a rise is expected"):
        measure.edge_time(time, -out, -0.5, 0, 200e-9)
    with pytest.raises(MeasureError, match="no crossing"):
        measure.edge_time(time, -out, 0.5, 0, 200e-9)
    with pytest.raises(MeasureError, match="rises where a fall is expected"):
        measure.edge_time(time, out, 0.5, 0, 200e-9, rising=False)


def test_swapped_overshoot_fails(tran):
    time, _, rlc = tran
    edge = (10e-9, 40e-9)
    with pytest.raises(MeasureError, match="expected sign"):
        measure.overshoot_pct(time, -rlc, edge, SETTLED, BASE)
    found = measure.overshoot_pct(time, -rlc, edge, SETTLED, BASE, sign=-1)
    assert found == pytest.approx(OVERSHOOT, rel=0.01)


# ---------------------------------------------------------------------------
# Worst corner
# ---------------------------------------------------------------------------

CORNERS = {"tt": 1.20, "ss_cold": 0.95, "ff_hot": 1.41, "ss_hot": 1.02, "ff_cold": 1.33}


@pytest.mark.parametrize("sense, corner, value", [("min", "ss_cold", 0.95), ("max", "ff_hot", 1.41)])
def test_worst_in_both_orders(sense, corner, value):
    forward, backward = dict(CORNERS), dict(reversed(CORNERS.items()))
    assert list(forward) != list(backward)
    assert measure.worst(forward, sense) == measure.worst(backward, sense) == (corner, value)


@pytest.mark.parametrize("sense", ["min", "max"])
def test_worst_tie_in_both_orders(sense):
    forward = {"ss_hot": 2.0, "ff_cold": 2.0, "tt": 3.0 if sense == "min" else 1.0}
    backward = dict(reversed(forward.items()))
    assert measure.worst(forward, sense) == measure.worst(backward, sense) == ("ff_cold", 2.0)


@pytest.mark.parametrize("values, sense", [
    ({}, "min"),
    ({"tt": 1.0, "ss": float("nan")}, "max"),
    ({"tt": 1.0}, "worst"),
])
def test_worst_bad_input(values, sense):
    with pytest.raises(MeasureError):
        measure.worst(values, sense)


# ---------------------------------------------------------------------------
# Inputs that can't be measured
# ---------------------------------------------------------------------------

def test_peak_between_samples():
    time = np.arange(0, 1, 0.1)
    found, value = measure.peak(time, np.cos(2 * np.pi * (time - 0.33)), 0, 1)
    assert found == pytest.approx(0.33, abs=0.005) and value == pytest.approx(1, abs=0.01)


def test_empty_window(tran):
    time, out, _ = tran
    with pytest.raises(MeasureError, match="fewer than 2 points"):
        measure.baseline(time, out, 500e-9, 600e-9)


def test_nan_input():
    with pytest.raises(MeasureError, match="NaN"):
        measure.baseline([0, 1, 2], [0, float("nan"), 1], 0, 2)


def test_flat_response(ac):
    frequency, source, out = ac
    with pytest.raises(MeasureError, match="never falls 3 dB"):
        measure.f3db(frequency, source, 1e5)
    with pytest.raises(MeasureError, match="outside the sweep"):
        measure.gain_at(frequency, out, 2e9)
