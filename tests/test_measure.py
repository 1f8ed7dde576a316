import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, waves
from measure.loop import conditional_gains, phase_margin, unwrapped_phase
from measure.transient import crossings, ripple_pp, sample, settle_time, windows, worst

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
NS = 1e-9
MV = 1e-3


def write_wave(path, names, columns):
    rows = np.column_stack(columns)
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    lines += [" " + " ".join(f"{value: .8e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def exponential(t, start, before, after, tau):
    rising = after + (before - after) * np.exp(-(t - start) / tau)
    return np.where(t < start, before, rising)


# WAVEFORM FILES

def test_read_real_ngspice_ac_with_complex_column():
    # ngspice writes the complex v(b) as two columns named v(b), real then imaginary.
    data = waves.read(CASES / "measure_rc_ac.data")
    assert list(data) == ["frequency", "mag(v(b))", "v(b)", "ph(v(b))"]
    assert np.iscomplexobj(data["v(b)"])
    assert not np.iscomplexobj(data["frequency"])
    np.testing.assert_allclose(np.abs(data["v(b)"]), data["mag(v(b))"], rtol=1e-6)
    np.testing.assert_allclose(np.angle(data["v(b)"]), data["ph(v(b))"], atol=1e-6)


def test_read_live_ngspice_run(tmp_path):
    shutil.copy(CASES / "measure_rc.sp", tmp_path)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, HOME=str(tmp_path))
    result = subprocess.run(["ngspice", "-b", "measure_rc.sp"], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr

    # The RC has tau = 1 ns and the input steps to 1 V at 1 ns.
    tran = waves.read(tmp_path / "rc_tran.data")
    assert list(tran) == ["time", "v(a)", "v(b)"]
    t = tran["time"]
    late = t > 1.5 * NS
    expected = 1 - np.exp(-(t[late] - 1.005 * NS) / NS)
    np.testing.assert_allclose(tran["v(b)"][late], expected, atol=5 * MV)

    ac = waves.read(tmp_path / "rc_ac.data")
    assert list(ac) == ["frequency", "mag(v(b))", "v(b)", "ph(v(b))"]
    corner = 1 / (2 * math.pi * 1e3 * 1e-12)
    expected = 1 / np.sqrt(1 + (ac["frequency"] / corner) ** 2)
    np.testing.assert_allclose(ac["mag(v(b))"], expected, rtol=1e-5)
    np.testing.assert_allclose(np.abs(ac["v(b)"]), expected, rtol=1e-5)


def test_read_keeps_header_names(tmp_path):
    path = tmp_path / "case.data"
    path.write_text(" time v(OUT) v(vin0)\n 0 1 2\n 1e-9 3 4.5e-1\n")
    data = waves.read(path)
    assert list(data) == ["time", "v(OUT)", "v(vin0)"]
    np.testing.assert_array_equal(data["v(vin0)"], [2, 0.45])


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("  \n\n", "empty"),
    (" 0 1\n 1 2\n", "header"),
    (" time v(a)\n", "no data rows"),
    (" time v(a)\n 0 1\n 1e-9\n", "1 values for 2 columns"),
    (" time v(a)\n 0 1\n 1e-9 2 3\n", "3 values for 2 columns"),
    (" time v(a)\n 0 1\n 1e-9 abc\n", "'abc'"),
    (" time v(a)\n 0 1\n 1e-9 nan\n", "'nan'"),
    (" time v(a)\n 0 1\n 1e-9 -inf\n", "'-inf'"),
    (" time v(a)\n 0 1\n 2e-9 2\n 1e-9 3\n", "does not increase"),
    (" time v(a)\n 0 1\n 0 2\n", "does not increase"),
    (" frequency m\n 1e6 1\n 1e5 2\n", "does not increase"),
    (" time v(a) time v(b)\n 0 1 0 2\n 1 1 1 2\n", "wr_singlescale"),
])
def test_read_rejects(tmp_path, text, message):
    path = tmp_path / "bad.data"
    path.write_text(text)
    with pytest.raises(MeasureError, match=re.escape(message)):
        waves.read(path)


def test_read_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        waves.read(tmp_path / "absent.data")


def test_error_is_value_error():
    assert issubclass(MeasureError, ValueError)


# CROSSINGS AND SAMPLES

def test_crossings_of_sine():
    frequency = 1e6
    t = np.linspace(0, 3e-6, 30001)
    v = np.sin(2 * math.pi * frequency * t)
    rises = crossings(t, v, 0.5, "rise")
    falls = crossings(t, v, 0.5, "fall")
    np.testing.assert_allclose(rises, (np.arange(3) + 1 / 12) / frequency, atol=1e-11)
    np.testing.assert_allclose(falls, (np.arange(3) + 5 / 12) / frequency, atol=1e-11)


def test_crossings_interpolate_linearly():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 1.0, 0.0])
    np.testing.assert_allclose(crossings(t, v, 0.25, "rise"), [0.25])
    np.testing.assert_allclose(crossings(t, v, 0.25, "fall"), [2.75])
    assert len(crossings(t, v, 2.0, "rise")) == 0


def test_crossings_bad_direction():
    with pytest.raises(MeasureError, match="direction"):
        crossings([0, 1], [0, 1], 0.5, "up")


def test_sample():
    t = np.array([0.0, 10 * NS, 20 * NS])
    v = np.array([1.0, 2.0, 0.0])
    assert sample(t, v, 2.5 * NS) == pytest.approx(1.25)
    assert sample(t, v, 15 * NS) == pytest.approx(1.0)
    assert sample(t, v, 20 * NS) == pytest.approx(0.0)
    for outside in (-1 * NS, 21 * NS, float("nan")):
        with pytest.raises(MeasureError, match="outside the data"):
            sample(t, v, outside)


@pytest.mark.parametrize("t, v, message", [
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0], "NaN"),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 2.0], "does not increase"),
    ([0.0, 1.0], [0.0, 1.0, 2.0], "one length"),
    ([0.0], [0.0], "at least 2"),
])
def test_bad_trace(t, v, message):
    with pytest.raises(MeasureError, match=message):
        sample(t, v, 0.5)


# SETTLING

TAU = 10 * NS
T_SETTLE = np.arange(0, 500 * NS, 0.01 * NS)


@pytest.mark.parametrize("before, after", [(0.3, 0.8), (0.8, 0.3)])
def test_settle_exponential(before, after):
    v = exponential(T_SETTLE, 100 * NS, before, after, TAU)
    expected = TAU * math.log(0.5 / 4e-3)
    assert settle_time(T_SETTLE, v, 100 * NS, 450 * NS, 4e-3) == pytest.approx(expected, rel=1e-3)
    expected = TAU * math.log(0.5 / 2e-3)
    assert settle_time(T_SETTLE, v, 100 * NS, 450 * NS, 2e-3) == pytest.approx(expected, rel=1e-3)


def test_settle_counts_from_start():
    v = exponential(T_SETTLE, 100 * NS, 0.3, 0.8, TAU)
    expected = TAU * math.log(0.5 / 4e-3) + 20 * NS
    assert settle_time(T_SETTLE, v, 80 * NS, 450 * NS, 4e-3) == pytest.approx(expected, rel=1e-3)


def test_settle_ringing_matches_dense_search():
    t = np.arange(0, 400 * NS, 0.05 * NS)
    omega = 2 * math.pi * 50e6
    v = 1.0 - 0.3 * np.exp(-t / (15 * NS)) * np.cos(omega * t)
    dense = np.arange(0, 300 * NS, 1e-4 * NS)
    exact = 1.0 - 0.3 * np.exp(-dense / (15 * NS)) * np.cos(omega * dense)
    expected = dense[np.flatnonzero(np.abs(exact - 1.0) > 4e-3)[-1]]
    assert settle_time(t, v, 0.0, 300 * NS, 4e-3) == pytest.approx(expected, abs=0.01 * NS)


def test_settle_final_value_is_taken_at_end():
    # The level after the window end must not count, and an end between samples is
    # interpolated (0.8 + 0.5 * 3 mV at 300 ns here).
    v = exponential(T_SETTLE, 100 * NS, 0.3, 0.8, TAU)
    v = np.where(T_SETTLE > 350 * NS, 1.0, v)
    expected = TAU * math.log(0.5 / 4e-3)
    assert settle_time(T_SETTLE, v, 100 * NS, 340 * NS, 4e-3) == pytest.approx(expected, rel=1e-3)

    t = np.array([0.0, 100, 200, 290, 310, 400]) * NS
    v = np.array([0.0, 0.79, 0.8, 0.8, 0.806, 0.806])
    # final = 0.803, band 0.799..0.807, left on the way up from 0.79 to 0.8
    assert settle_time(t, v, 0.0, 300 * NS, 4e-3) == pytest.approx(190 * NS, rel=1e-9)


def test_settle_inside_band_from_start():
    v = 0.5 + 1e-3 * np.sin(2 * math.pi * 10e6 * T_SETTLE)
    assert settle_time(T_SETTLE, v, 100 * NS, 400 * NS, 4e-3) == 0.0


def test_settle_leaving_band_right_after_start_is_not_zero():
    t = np.array([0.0, 10, 20, 30, 40]) * NS
    v = np.array([0.0, 0.0, 1.0, 1.0, 1.0])
    assert settle_time(t, v, 10 * NS, 40 * NS, 0.1) == pytest.approx(9 * NS)


@pytest.mark.parametrize("start, end, tol, message", [
    (-10 * NS, 400 * NS, 4e-3, "outside the data"),
    (100 * NS, 600 * NS, 4e-3, "outside the data"),
    (300 * NS, 200 * NS, 4e-3, "empty"),
    (100 * NS, 100.01 * NS, 4e-3, "holds only"),
    (100 * NS, 400 * NS, 0.0, "positive"),
])
def test_settle_rejects(start, end, tol, message):
    v = exponential(T_SETTLE, 100 * NS, 0.3, 0.8, TAU)
    with pytest.raises(MeasureError, match=message):
        settle_time(T_SETTLE, v, start, end, tol)


# RIPPLE

def test_ripple_of_sine():
    t = np.arange(0, 1000 * NS, 0.1 * NS)
    v = 0.7 + 1.5e-3 * np.sin(2 * math.pi * 20e6 * t)
    v = np.where(t < 500 * NS, 0.2, v)
    assert ripple_pp(t, v, 900 * NS, 100 * NS) == pytest.approx(3e-3, rel=1e-3)
    assert ripple_pp(t, v, 900 * NS, 450 * NS) == pytest.approx(0.5015, rel=1e-3)


@pytest.mark.parametrize("end, window", [(1100 * NS, 100 * NS), (50 * NS, 100 * NS), (500 * NS, 0.0)])
def test_ripple_rejects(end, window):
    t = np.arange(0, 1000 * NS, 1 * NS)
    with pytest.raises(MeasureError):
        ripple_pp(t, np.zeros_like(t), end, window)


# LOGIC WINDOWS

def logic(t, edges, high=1.2, slope=1 * NS):
    points, levels = [t[0]], [0.0]
    for edge in edges:
        start_level = levels[-1]
        points += [edge - slope / 2, edge + slope / 2]
        levels += [start_level, high - start_level]
    points.append(t[-1])
    levels.append(levels[-1])
    return np.interp(t, points, levels)


def test_windows():
    t = np.arange(0, 800 * NS, 0.5 * NS)
    ready = logic(t, [100 * NS, 300 * NS, 500 * NS])
    found = windows(t, ready, 0.6)
    assert len(found) == 2
    np.testing.assert_allclose(found[0], (100 * NS, 300 * NS), atol=1e-15)
    np.testing.assert_allclose(found[1], (500 * NS, t[-1]), atol=1e-15)


def test_windows_open_at_start():
    t = np.arange(0, 800 * NS, 0.5 * NS)
    ready = 1.2 - logic(t, [100 * NS])
    np.testing.assert_allclose(windows(t, ready, 0.6), [(0.0, 100 * NS)], atol=1e-15)
    assert windows(t, np.zeros_like(t), 0.6) == []


# WORST

@pytest.mark.parametrize("values, expected", [
    ([1, -3], -3), ([-3, 1], -3), ([3, -1], 3), ([-1, 3], 3), ([2.5], 2.5), ([0, -0.5, 0.25], -0.5),
])
def test_worst(values, expected):
    assert worst(values) == expected


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], [float("inf")]])
def test_worst_rejects(values):
    with pytest.raises(MeasureError):
        worst(values)


# LOOP GAIN

FREQ = np.logspace(0, 10, 501)


def loop_gain(gain, poles, integrator=None):
    s = 2j * math.pi * FREQ
    value = np.full(FREQ.shape, gain, dtype=complex)
    for pole in poles:
        value /= 1 + s / (2 * math.pi * pole)
    if integrator is not None:
        value *= 2 * math.pi * integrator / s
    return np.abs(value), np.degrees(np.angle(value))


def unity(function, low, high):
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if function(middle) > 1 else (low, middle)
    return math.sqrt(low * high)


def conditional_loop(freq):
    # Three poles take the phase past -180, two zeros bring it back before crossover.
    s = 2j * math.pi * np.asarray(freq)
    value = 1e6 * (1 + s / (2 * math.pi * 3e4)) * (1 + s / (2 * math.pi * 5e4))
    for pole in (1e2, 1e3, 2e3, 1e8):
        value = value / (1 + s / (2 * math.pi * pole))
    return value


def test_conditional_gains_at_both_crossings():
    value = conditional_loop(FREQ)
    gains = conditional_gains(FREQ, np.abs(value), np.degrees(np.angle(value)))
    fine = np.logspace(0, 10, 200001)
    fine_value = conditional_loop(fine)
    phase = np.degrees(np.unwrap(np.angle(fine_value)))
    index = np.flatnonzero(np.diff(np.sign(phase + 180)) != 0)
    expected = [20 * math.log10(abs(fine_value[i])) for i in index]
    assert len(expected) == 2
    assert gains == pytest.approx(expected, abs=0.2)


def test_conditional_gains_none_for_two_poles():
    mag, phase = loop_gain(1000.0, [1e3, 1e6])
    assert conditional_gains(FREQ, mag, phase) == []


def test_conditional_gains_ignore_crossing_above_unity():
    # Past crossover the phase of three poles falls through -180, which is no conditional region.
    mag, phase = loop_gain(10.0, [1e3, 1e4, 1e5])
    assert conditional_gains(FREQ, mag, phase) == []


def test_phase_margin_two_poles():
    gain, f1, f2 = 1000.0, 1e3, 1e6
    mag, phase = loop_gain(gain, [f1, f2])
    fu = unity(lambda f: gain / math.hypot(1, f / f1) / math.hypot(1, f / f2), 1e3, 1e10)
    expected = 180 - math.degrees(math.atan(fu / f1) + math.atan(fu / f2))
    pm, f_unity = phase_margin(FREQ, mag, phase)
    assert pm == pytest.approx(expected, abs=0.1)
    assert f_unity == pytest.approx(fu, rel=2e-3)
    assert 30 < pm < 60


def test_phase_margin_negative_after_wrap():
    # The phase passes -180 and np.angle wraps it to +180, which unwrapping must undo.
    gain, poles = 1000.0, [1e3, 1e5, 2e5]
    mag, phase = loop_gain(gain, poles)
    assert phase.max() > 90
    fu = unity(lambda f: gain / np.prod([math.hypot(1, f / p) for p in poles]), 1e3, 1e10)
    expected = 180 - math.degrees(sum(math.atan(fu / p) for p in poles))
    margin = phase_margin(FREQ, mag, phase)
    assert expected < 0
    assert margin.pm_deg == pytest.approx(expected, abs=0.2)
    assert margin.f_unity == pytest.approx(fu, rel=2e-3)
    assert margin.count == 1


def test_phase_margin_refuses_right_half_plane_pole():
    # 1/(1 - s/p) has the magnitude of a pole and a leading phase, as a loop opened where a
    # minor loop is unstable gives.
    s = 2j * math.pi * FREQ
    value = 1000.0 / (1 - s / (2 * math.pi * 1e3)) / (1 + s / (2 * math.pi * 1e8))
    with pytest.raises(MeasureError, match="unstable"):
        phase_margin(FREQ, np.abs(value), np.degrees(np.angle(value)))


def test_phase_margin_integrator():
    fu_ideal, f2 = 10e6, 40e6
    mag, phase = loop_gain(1.0, [f2], integrator=fu_ideal)
    fu = unity(lambda f: fu_ideal / f / math.hypot(1, f / f2), 1e3, 1e10)
    expected = 90 - math.degrees(math.atan(fu / f2))
    pm, f_unity = phase_margin(FREQ, mag, phase)
    assert pm == pytest.approx(expected, abs=0.1)
    assert f_unity == pytest.approx(fu, rel=2e-3)


def test_phase_margin_whole_turn_offset():
    mag, phase = loop_gain(1000.0, [1e3, 1e6])
    reference = phase_margin(FREQ, mag, phase)
    for turns in (1, 2, -1, -2):
        assert phase_margin(FREQ, mag, phase + 360 * turns).pm_deg == pytest.approx(reference.pm_deg)


def test_unwrapped_phase_range():
    for start, expected in [(10, 10), (180, 180), (181, -179), (360, 0), (-200, -200), (-360, 0), (-400, -40)]:
        assert unwrapped_phase(np.array([start, start - 1.0]))[0] == pytest.approx(expected)


def test_phase_margin_last_of_several_crossings():
    # log|T| is piecewise linear in log f with zeros at 1e2, 1e3 and 1e6 Hz.
    x = np.log10(FREQ)
    y = np.interp(x, [0, 1.5, 2.5, 4.5, 7.5, 10], [1, 1, -0.5, 1.5, -1.5, -1.5])
    phase = np.full(FREQ.shape, -120.0)
    margin = phase_margin(FREQ, 10 ** y, phase)
    assert margin.count == 3
    assert margin.f_unity == pytest.approx(1e6, rel=1e-6)
    assert margin.pm_deg == pytest.approx(60.0)


def test_phase_margin_interpolates_in_log_frequency():
    margin = phase_margin([1e3, 1e5], [10.0, 0.1], [-90.0, -150.0])
    assert margin.f_unity == pytest.approx(1e4)
    assert margin.pm_deg == pytest.approx(60.0)


@pytest.mark.parametrize("change, message", [
    (lambda f, m, p: (f, m * 1e-4, p), "never crosses unity"),
    (lambda f, m, p: (f, 20 * np.log10(m), p), "positive"),
    (lambda f, m, p: (f[::-1], m, p), "increasing"),
    (lambda f, m, p: (f, np.where(f > 1e5, np.nan, m), p), "NaN"),
    (lambda f, m, p: (f, m, p[:-1]), "one length"),
])
def test_phase_margin_rejects(change, message):
    mag, phase = loop_gain(1000.0, [1e3, 1e6])
    with pytest.raises(MeasureError, match=message):
        phase_margin(*change(FREQ, mag, phase))


# POST SCRIPT

FIGURE = re.compile(r"^(\w+) = (-?\d+(\.\d+)?)$")


def post(folder, *arguments, signoff=True):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    environment.pop("SIGNOFF_DIR", None)
    if signoff:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "measure.post", *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)


def figures(result):
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    values = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, line
        values[match.group(1)] = float(match.group(2))
    return values


def failed(result, message):
    assert result.returncode == 1
    assert result.stdout == ""
    assert message in result.stderr


INPUTS = [f"v(vin{k})" for k in range(8)]


def scan_case(folder, errors, amplitudes, extra=None):
    t = np.arange(0, 2000 * NS, 0.5 * NS)
    rows = [(200 * NS, 700 * NS), (1000 * NS, 1500 * NS)]
    ready = logic(t, [edge for row in rows for edge in row])
    levels = [[0.9, 0.8, 0.7, 0.5, 0.6, 1.0, 1.1, 1.2], [0.7, 0.8, 0.9, 1.0, 0.5, 0.6, 0.4, 1.1]]
    inputs = np.array([np.where(t < 850 * NS, first, second) for first, second in zip(*levels)])

    # Per row, the ripple is confined to 100 to 50 ns before the sample point, a larger one
    # comes before it, and OUT jumps after it, so only the right window gives the amplitude.
    out = np.full_like(t, 1.0)
    for (rise, fall), level, error, amplitude in zip(rows, levels, errors, amplitudes):
        at = fall - 10 * NS
        held = (t >= rise) & (t <= fall)
        sine = np.sin(2 * math.pi * 50e6 * (t - at))
        ripple = np.where(t < at - 100 * NS, 10 * MV, np.where(t < at - 50 * NS, amplitude, 0.0)) * sine
        out = np.where(held, min(level) + error + ripple, out)
        out = np.where((t > at) & (t <= fall), out + 0.05, out)
    extra = extra or {}
    write_wave(folder / "scan.data", ["time", "v(ready)", "v(out)", *INPUTS, *extra],
               [t, ready, out, *inputs, *extra.values()])


@pytest.mark.parametrize("errors, amplitudes", [
    ((2 * MV, -3 * MV), (0.5 * MV, 1.5 * MV)),
    ((-3 * MV, 2 * MV), (1.5 * MV, 0.5 * MV)),
])
def test_post_scan(tmp_path, errors, amplitudes):
    scan_case(tmp_path, errors, amplitudes)
    values = figures(post(tmp_path, "scan", "--rows", "2"))
    assert list(values) == ["err_abs_max_mv", "err_worst_mv", "ripple_mv", "rows"]
    assert values["err_abs_max_mv"] == pytest.approx(3.0, abs=1e-4)
    assert values["err_worst_mv"] == pytest.approx(-3.0, abs=1e-4)
    assert values["ripple_mv"] == pytest.approx(3.0, abs=1e-4)
    assert values["rows"] == 2


def test_post_scan_row_count_and_garbage(tmp_path):
    scan_case(tmp_path, (2 * MV, -3 * MV), (0.5 * MV, 1.5 * MV))
    failed(post(tmp_path, "scan", "--rows", "3"), "found 2 ready intervals, expected 3")

    path = tmp_path / "scan.data"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].rsplit(" ", 1)[0]
    path.write_text("\n".join(lines) + "\n")
    failed(post(tmp_path, "scan"), "scan.data:41: 10 values for 11 columns")


def test_post_scan_without_ready(tmp_path):
    t = np.arange(0, 100 * NS, 1 * NS)
    zero = np.zeros_like(t)
    write_wave(tmp_path / "scan.data", ["time", "v(ready)", "v(out)", *INPUTS], [t] + [zero] * 10)
    failed(post(tmp_path, "scan"), "ready never rises")


def test_post_accuracy(tmp_path):
    t = np.arange(0, 1000 * NS, 1 * NS)
    levels = [0.9, 0.8, 0.7, 0.6, 0.45, 1.0, 1.1, 1.2]
    error = np.interp(t, [0, 200 * NS, 500 * NS, 800 * NS, 1000 * NS], [0, 1 * MV, -2.5 * MV, 0.5 * MV, 0])
    inputs = [np.full_like(t, level) for level in levels]
    names = ["time", "V(OUT)", *(name.upper() for name in INPUTS)]
    write_wave(tmp_path / "accuracy.data", names, [t, 0.45 + error, *inputs])

    values = figures(post(tmp_path, "accuracy", "--at", "200e-9,500e-9,800e-9"))
    expected = {"err_abs_max_mv": 2.5, "err_worst_mv": -2.5, "err_1_mv": 1.0, "err_2_mv": -2.5, "err_3_mv": 0.5}
    assert list(values) == list(expected)
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, abs=1e-5)

    failed(post(tmp_path, "accuracy", "--at", "200e-9,2e-6"), "outside the data")
    failed(post(tmp_path, "accuracy"), "--at")
    failed(post(tmp_path, "accuracy", "--at", "2e-7,x"), "'x' is not a number")
    failed(post(tmp_path, "accuracy", "--at", "2e-7,,3e-7"), "'' is not a number")


def staircase(t, edges, levels, rise):
    """An input that ramps from one level to the next over rise at each edge."""
    points, values = [0.0], [levels[0]]
    for edge, before, after in zip(edges, levels, levels[1:]):
        points += [edge, edge + rise]
        values += [before, after]
    return np.interp(t, points, values)


def step_case(folder, taus):
    t = np.arange(0, 1700 * NS, 0.1 * NS)
    edges = [200 * NS, 700 * NS, 1200 * NS]
    levels = [0.5, 0.7, 0.5, 0.7]
    win = staircase(t, edges, levels, 1 * NS)
    out = np.full_like(t, levels[0])
    for edge, before, after, tau in zip(edges, levels, levels[1:], taus):
        out = np.where(t < edge + 0.5 * NS, out, exponential(t, edge + 0.5 * NS, before, after, tau))
    write_wave(folder / "step.data", ["time", "v(vin3)", "v(out)"], [t, win, out])


@pytest.mark.parametrize("taus", [(10 * NS, 20 * NS, 5 * NS), (20 * NS, 10 * NS, 5 * NS)])
def test_post_step(tmp_path, taus):
    step_case(tmp_path, taus)
    values = figures(post(tmp_path, "step", "--edges", "200e-9,700e-9,1200e-9", "--settle-window", "490e-9"))
    assert list(values) == ["settle_ns", "settle_1_ns", "settle_2_ns", "settle_3_ns"]
    factor = math.log(0.2 / 4e-3)
    for number, tau in enumerate(taus, 1):
        assert values[f"settle_{number}_ns"] == pytest.approx(tau / NS * factor, abs=0.05)
    assert values["settle_ns"] == pytest.approx(20 * factor, abs=0.05)


def test_post_step_rejects(tmp_path):
    step_case(tmp_path, (10 * NS, 20 * NS, 5 * NS))
    failed(post(tmp_path, "step", "--edges", "200e-9,700e-9", "--settle-window", "500e-9"),
           "after the next edge")
    failed(post(tmp_path, "step", "--edges", "400e-9", "--settle-window", "100e-9"), "v(vin3) moves only")
    failed(post(tmp_path, "step", "--edges", "700e-9,200e-9", "--settle-window", "100e-9"), "must increase")
    failed(post(tmp_path, "step", "--edges", "200e-9"), "--settle-window")


TWO_WINNERS = ("--edges", "200e-9,700e-9,1200e-9,1700e-9", "--inputs", "3,3,5,5", "--winners", "outer:3,inner:5",
               "--settle-window", "490e-9")


def two_winner_case(folder, taus):
    # Channel 3 steps at 200 and 700 ns, then channels 3 and 5 swap levels at 1000 ns and
    # channel 5 steps at 1200 and 1700 ns.
    t = np.arange(0, 2200 * NS, 0.1 * NS)
    edges = [200 * NS, 700 * NS, 1200 * NS, 1700 * NS]
    levels = [0.5, 0.7, 0.5, 0.7, 0.5]
    vin3 = staircase(t, [200 * NS, 700 * NS, 1000 * NS], [0.5, 0.7, 0.5, 0.9], 1 * NS)
    vin5 = staircase(t, [1000 * NS, 1200 * NS, 1700 * NS], [0.9, 0.5, 0.7, 0.5], 1 * NS)
    out = np.full_like(t, levels[0])
    for edge, before, after, tau in zip(edges, levels, levels[1:], taus):
        out = np.where(t < edge + 0.5 * NS, out, exponential(t, edge + 0.5 * NS, before, after, tau))
    write_wave(folder / "step.data", ["time", "v(vin3)", "v(vin5)", "v(out)"], [t, vin3, vin5, out])


@pytest.mark.parametrize("taus, outer, inner", [
    ((10, 20, 5, 30), 20, 30),
    ((30, 5, 20, 10), 30, 20),
])
def test_post_step_two_winners(tmp_path, taus, outer, inner):
    two_winner_case(tmp_path, [tau * NS for tau in taus])
    values = figures(post(tmp_path, "step", *TWO_WINNERS))
    assert list(values) == ["settle_ns", "settle_outer_ns", "settle_inner_ns",
                            "settle_1_ns", "settle_2_ns", "settle_3_ns", "settle_4_ns"]
    factor = math.log(0.2 / 4e-3)
    for number, tau in enumerate(taus, 1):
        assert values[f"settle_{number}_ns"] == pytest.approx(tau * factor, abs=0.05)
    assert values["settle_outer_ns"] == pytest.approx(outer * factor, abs=0.05)
    assert values["settle_inner_ns"] == pytest.approx(inner * factor, abs=0.05)
    assert values["settle_ns"] == pytest.approx(30 * factor, abs=0.05)


@pytest.mark.parametrize("change, message", [
    ({"--inputs": "3,3,3,3", "--winners": "outer:3"}, "edge 3 at 1200.000 ns: v(vin3) moves only 0.000 mV"),
    ({"--inputs": "5,5,3,3"}, "edge 1 at 200.000 ns: v(vin5) moves only 0.000 mV"),
    ({"--inputs": "3,3,5"}, "--inputs gives 3 channels for 4 edges"),
    ({"--inputs": "3,3,5,8"}, "channel 8 is not between 0 and 7"),
    ({"--inputs": "3,3,5,x"}, "'x' is not a channel number"),
    ({"--winners": "outer:3"}, "channel(s) 5 of the edges have no name in --winners"),
    ({"--winners": "outer:3,inner:5,middle:1"}, "--winners names middle (channel 1), which none of the edges has"),
    ({"--winners": "outer:3,outer:5"}, "winner name 'outer' is given twice"),
    ({"--winners": "outer:3,inner:3"}, "name one channel twice"),
    ({"--winners": "outer=3,inner=5"}, "is not NAME:CHANNEL"),
])
def test_post_step_two_winners_rejects(tmp_path, change, message):
    two_winner_case(tmp_path, [10 * NS] * 4)
    arguments = list(TWO_WINNERS)
    for flag, value in change.items():
        arguments[arguments.index(flag) + 1] = value
    failed(post(tmp_path, "step", *arguments), message)


def test_post_step_two_winners_missing_column(tmp_path):
    step_case(tmp_path, (10 * NS, 20 * NS, 5 * NS))
    failed(post(tmp_path, "step", *TWO_WINNERS), "missing column(s) v(vin5)")


CHANGE_EDGES = [200 * NS, 800 * NS, 1400 * NS]
CHANGE_OPTIONS = ("--edges", "200e-9,800e-9,1400e-9", "--settle-window", "590e-9", "--hold", "100e-9",
                  "--out-move", "50e-3")


def change_case(folder, responses, edges=CHANGE_EDGES):
    # The winner at 0.8 V steps to 0.9 V and back, and OUT follows the runner-up at 0.85 V.
    t = np.arange(0, 2000 * NS, 0.1 * NS)
    moving = staircase(t, edges, [0.8, 0.9, 0.8, 0.9], 2 * NS)

    out = np.full_like(t, 0.803)
    for edge, response in zip(CHANGE_EDGES, responses):
        before = out[np.searchsorted(t, edge)]
        after = 0.853 if before < 0.83 else 0.803
        late = t >= edge + 1 * NS
        out = np.where(late, after + (before - after) * response(t - edge - 1 * NS), out)
    write_wave(folder / "change.data", ["time", "v(vin3)", "v(out)"], [t, moving, out])


def decay(tau):
    return lambda t: np.exp(-t / tau)


def ringing(tau, frequency):
    return lambda t: np.exp(-t / tau) * np.cos(2 * math.pi * frequency * t)


@pytest.mark.parametrize("taus", [(10, 20, 15), (20, 15, 10)])
def test_post_change_exponential(tmp_path, taus):
    change_case(tmp_path, [decay(tau * NS) for tau in taus])
    values = figures(post(tmp_path, "change", *CHANGE_OPTIONS))
    assert list(values) == ["settle_ns", "settle_1_ns", "settle_2_ns", "settle_3_ns"]

    # Settling counts from the input crossing, 1 ns into the edge, which is where OUT starts.
    factor = math.log(50e-3 / 4e-3)
    for number, tau in enumerate(taus, 1):
        assert values[f"settle_{number}_ns"] == pytest.approx(tau * factor, abs=0.05)
    assert values["settle_ns"] == pytest.approx(20 * factor, abs=0.05)


def test_post_change_ringing_outlasts_band(tmp_path):
    tau, frequency = 80 * NS, 20e6
    change_case(tmp_path, [decay(10 * NS), ringing(tau, frequency), decay(10 * NS)])
    values = figures(post(tmp_path, "change", *CHANGE_OPTIONS))

    # The final value is OUT at the window end, 589 ns after the start of the response.
    response = ringing(tau, frequency)
    dense = np.arange(0, 589 * NS, 1e-3 * NS)
    outside = np.abs(50e-3 * (response(dense) - response(589 * NS))) > 4e-3
    expected = dense[np.flatnonzero(outside)[-1]] / NS
    assert values["settle_2_ns"] == pytest.approx(expected, abs=0.05)
    assert values["settle_ns"] == values["settle_2_ns"] > 150


@pytest.mark.parametrize("response", [decay(400 * NS), ringing(2000 * NS, 20e6)])
def test_post_change_never_settles(tmp_path, response):
    change_case(tmp_path, [decay(10 * NS), response, decay(10 * NS)])
    failed(post(tmp_path, "change", *CHANGE_OPTIONS), "edge 2: OUT still moves")


@pytest.mark.parametrize("response, moved", [
    (lambda t: np.ones_like(t), "0.000"),
    (lambda t: 2 - np.exp(-t / (10 * NS)), "50.000"),
])
def test_post_change_wrong_move(tmp_path, response, moved):
    change_case(tmp_path, [decay(10 * NS), response, decay(10 * NS)])
    failed(post(tmp_path, "change", *CHANGE_OPTIONS), f"edge 2: OUT moves {moved} mV, expected -50.000 mV")


def test_post_change_names_every_miss(tmp_path):
    change_case(tmp_path, [decay(400 * NS), decay(10 * NS), lambda t: np.ones_like(t)])
    result = post(tmp_path, "change", *CHANGE_OPTIONS)
    failed(result, "edge 1: OUT still moves")
    assert "edge 3: OUT moves 0.000 mV, expected 50.000 mV" in result.stderr

    # Edge 2 starts where edge 1 left OUT, short of its final value.
    swing = 50e-3 * (1 - math.exp(-599 / 400))
    assert f"edge 2 settles in {10 * math.log(swing / 4e-3):.1f} ns" in result.stderr


def test_post_change_missing_edge(tmp_path):
    change_case(tmp_path, [decay(10 * NS)] * 3, edges=CHANGE_EDGES[:2])
    failed(post(tmp_path, "change", *CHANGE_OPTIONS), "edge 3 at 1400.000 ns: v(vin3) moves only 0.000 mV")

    change_case(tmp_path, [decay(10 * NS)] * 3, edges=[200 * NS, 830 * NS, 1400 * NS])
    failed(post(tmp_path, "change", *CHANGE_OPTIONS), "edge 2 at 800.000 ns: v(vin3) moves only 0.000 mV")


def test_post_change_rejects_options(tmp_path):
    change_case(tmp_path, [decay(10 * NS)] * 3)
    arguments = list(CHANGE_OPTIONS)
    arguments[arguments.index("--hold") + 1] = "600e-9"
    failed(post(tmp_path, "change", *arguments), "--hold must be shorter")
    failed(post(tmp_path, "change", *CHANGE_OPTIONS[:6]), "--out-move")
    arguments = list(CHANGE_OPTIONS)
    arguments[arguments.index("--settle-window") + 1] = "610e-9"
    failed(post(tmp_path, "change", *arguments), "after the next edge")


# HANDOVER

HANDOVER_OPTIONS = ("--edges", "500e-9,2500e-9", "--window", "1900e-9", "--hold", "300e-9")
HANDOVER_LEVELS = [0.95, 1.0, 1.05, 0.8, 0.85, 1.1, 1.15, 1.2]   # channel 3 wins, channel 4 50 mV above


def handover_response(delay, tau):
    # OUT stays with the old winner for delay, then settles exponentially onto the new one.
    return lambda t: np.where(t < delay, 1.0, np.exp(-(t - delay) / tau))


def handover_case(folder, responses, offset=3 * MV, edges=(500 * NS, 2500 * NS), shift=None):
    t = np.arange(0, 6000 * NS, 1 * NS)
    levels = [np.full_like(t, level) for level in HANDOVER_LEVELS]
    levels[3] = staircase(t, edges, [0.8, 0.9, 0.8], 2 * NS)
    if shift is not None:
        levels = [level + staircase(t, [shift], [0.0, 0.5], 2 * NS) for level in levels]
    lowest = np.min(levels, axis=0)

    # Before each edge OUT sits offset above the lowest input. After it, OUT starts from the
    # old winner's new level (the runner-up's old level on the way down) and settles. The
    # lowest input passes its midpoint 0.5 ns into the rising edge of channel 3 and 1.5 ns
    # into the falling one, and the post counts from there.
    out = lowest + offset
    for start, old, response in zip((500.5 * NS, 2501.5 * NS), (0.9, 0.85), responses):
        late = t >= start
        after = lowest[late] + offset
        out[late] = after + (old + offset - after) * response(t[late] - start)
    names = ["time", "v(out)", *INPUTS]
    write_wave(folder / "handover.data", names, [t, out, *levels])


def handover_expected(delay, tau, band, window=1900 * NS):
    # The band is centred on OUT at the window end, which keeps a small tail of the decay.
    tail = 50 * MV * math.exp(-(window - delay) / tau)
    return (delay + tau * math.log(50 * MV / (band + tail))) / NS


@pytest.mark.parametrize("timing, worst", [
    (((100, 200), (600, 150)), 2),
    (((600, 150), (100, 200)), 1),
])
def test_post_handover(tmp_path, timing, worst):
    handover_case(tmp_path, [handover_response(delay * NS, tau * NS) for delay, tau in timing])
    values = figures(post(tmp_path, "handover", *HANDOVER_OPTIONS))
    assert list(values) == [
        "err_300n_mv", "err_1u_mv", "settle_4mv_ns", "settle_8mv_ns",
        "err_300n_1_mv", "err_300n_2_mv", "err_1u_1_mv", "err_1u_2_mv",
        "settle_4mv_1_ns", "settle_4mv_2_ns", "settle_8mv_1_ns", "settle_8mv_2_ns",
    ]

    # The error counts from the new lowest input, with OUT 3 mV above it once settled.
    for number, (delay, tau) in enumerate(timing, 1):
        response = handover_response(delay * NS, tau * NS)
        for at, name in ((300 * NS, "300n"), (1000 * NS, "1u")):
            expected = 3 + 50 * float(response(np.array(at)))
            assert values[f"err_{name}_{number}_mv"] == pytest.approx(expected, abs=0.01)
        for band in (4, 8):
            expected = handover_expected(delay * NS, tau * NS, band * MV)
            assert values[f"settle_{band}mv_{number}_ns"] == pytest.approx(expected, abs=0.05)
    assert values["err_300n_mv"] == pytest.approx(53.0, abs=0.01)
    for name, unit in (("err_1u", "mv"), ("settle_4mv", "ns"), ("settle_8mv", "ns")):
        assert values[f"{name}_{unit}"] == values[f"{name}_{worst}_{unit}"]
    assert values["settle_8mv_ns"] < values["settle_4mv_ns"]


def test_post_handover_below_the_lowest(tmp_path):
    handover_case(tmp_path, [handover_response(0.0, 100 * NS)] * 2, offset=-6 * MV)
    values = figures(post(tmp_path, "handover", *HANDOVER_OPTIONS))
    assert values["err_1u_mv"] == pytest.approx(6.0, abs=0.01)
    assert values["err_300n_mv"] == pytest.approx(abs(-6 + 50 * math.exp(-3)), abs=0.01)


@pytest.mark.parametrize("responses, message", [
    ([handover_response(100 * NS, 100 * NS), handover_response(100 * NS, 2000 * NS)],
     "edge 2 at 2500.000 ns (v(vin3) the lowest at 0.800 V): OUT still moves"),
    ([lambda t: np.ones_like(t), handover_response(100 * NS, 100 * NS)],
     "edge 1 at 500.000 ns (v(vin4) the lowest at 0.850 V): OUT ends 53.000 mV from the lowest input"),
])
def test_post_handover_never_finishes(tmp_path, responses, message):
    handover_case(tmp_path, responses)
    result = post(tmp_path, "handover", *HANDOVER_OPTIONS)
    failed(result, message)
    assert "does not finish within its window" in result.stderr


def test_post_handover_names_every_miss(tmp_path):
    handover_case(tmp_path, [lambda t: np.ones_like(t), lambda t: np.exp(-t / (1000 * NS))])
    result = post(tmp_path, "handover", *HANDOVER_OPTIONS)
    failed(result, "edge 1 at 500.000 ns")
    assert "edge 2 at 2500.000 ns (v(vin3) the lowest at 0.800 V): OUT still moves" in result.stderr


def test_post_handover_reports_settled_edges(tmp_path):
    handover_case(tmp_path, [handover_response(100 * NS, 100 * NS), lambda t: np.ones_like(t)])
    result = post(tmp_path, "handover", *HANDOVER_OPTIONS)
    failed(result, "edge 2 at 2500.000 ns")
    expected = handover_expected(100 * NS, 100 * NS, 4 * MV)
    assert f"edge 1 settles to 4 mV in {expected:.1f} ns" in result.stderr


@pytest.mark.parametrize("case, arguments, message", [
    (dict(edges=(500 * NS, 2530 * NS)), HANDOVER_OPTIONS, "edge 2 at 2500.000 ns: the lowest input moves only 0.000 mV"),
    (dict(), ("--edges", "500e-9,1500e-9", "--window", "900e-9", "--hold", "300e-9"), "--window must reach past"),
    (dict(), ("--edges", "500e-9,2500e-9", "--window", "1900e-9", "--hold", "1000e-9"), "--hold must be shorter than --window less 1000 ns"),
    (dict(), ("--edges", "500e-9,2500e-9", "--window", "2100e-9", "--hold", "300e-9"), "after the next edge"),
    (dict(), ("--edges", "500e-9", "--window", "1900e-9"), "--hold"),
    (dict(shift=1500 * NS), HANDOVER_OPTIONS, "edge 1 at 500.000 ns (v(vin4) the lowest at 1.350 V): "
                                              "the lowest input moves 500.000 mV inside the window"),
])
def test_post_handover_rejects(tmp_path, case, arguments, message):
    handover_case(tmp_path, [handover_response(100 * NS, 100 * NS)] * 2, **case)
    failed(post(tmp_path, "handover", *arguments), message)


def test_post_handover_needs_a_new_winner(tmp_path):
    # A range change moves the lowest input, but channel 3 stays the lowest.
    handover_case(tmp_path, [handover_response(100 * NS, 100 * NS)] * 2, shift=4000 * NS)
    failed(post(tmp_path, "handover", "--edges", "500e-9,2500e-9,4000e-9", "--window", "1400e-9",
                "--hold", "300e-9"), "edge 3 at 4000.000 ns: v(vin3) stays the lowest input")


def test_post_handover_input_errors(tmp_path):
    failed(post(tmp_path, "handover", *HANDOVER_OPTIONS), "handover.data: no such file")
    t = np.arange(0, 100 * NS, 1 * NS)
    write_wave(tmp_path / "handover.data", ["time", "v(out)", *INPUTS[:7]], [t] * 9)
    failed(post(tmp_path, "handover", *HANDOVER_OPTIONS), "missing column(s) v(vin7)")


def wake_case(folder):
    t = np.arange(0, 2500 * NS, 0.1 * NS)
    enable = logic(t, [100 * NS, 1100 * NS, 1500 * NS])
    first = exponential(t, 100.5 * NS, 0.0, 0.6, 20 * NS) + 1 * MV * np.sin(2 * math.pi * 50e6 * t)
    second = exponential(t, 1500.5 * NS, 0.0, 0.6, 40 * NS) + 0.5 * MV * np.sin(2 * math.pi * 50e6 * t)
    out = np.where(t < 1100 * NS, first, np.where(t < 1500.5 * NS, 0.0, second))
    write_wave(folder / "wake.data", ["time", "v(en)", "v(out)"], [t, enable, out])


def test_post_wake_single(tmp_path):
    wake_case(tmp_path)
    values = figures(post(tmp_path, "wake", "--end", "1e-6"))
    assert list(values) == ["settle_ns", "ripple_mv"]
    assert values["settle_ns"] == pytest.approx(20 * math.log(0.6 / 4e-3), abs=0.3)
    assert values["ripple_mv"] == pytest.approx(2.0, abs=1e-3)


def test_post_wake_segments(tmp_path):
    wake_case(tmp_path)
    values = figures(post(tmp_path, "wake", "--segments", "0:1e-6,1.2e-6:2.4e-6"))
    assert list(values) == ["settle_ns", "ripple_mv", "settle_1_ns", "settle_2_ns", "ripple_1_mv", "ripple_2_mv"]
    factor = math.log(0.6 / 4e-3)
    assert values["settle_1_ns"] == pytest.approx(20 * factor, abs=0.3)
    assert values["settle_2_ns"] == pytest.approx(40 * factor, abs=0.3)
    assert values["settle_ns"] == values["settle_2_ns"]
    assert values["ripple_1_mv"] == pytest.approx(2.0, abs=1e-3)
    assert values["ripple_2_mv"] == pytest.approx(1.0, abs=1e-3)
    assert values["ripple_mv"] == values["ripple_1_mv"]


def test_post_wake_rejects(tmp_path):
    wake_case(tmp_path)
    failed(post(tmp_path, "wake", "--segments", "0:1e-6,1.6e-6:2.4e-6"), "segment 2: en does not rise")
    failed(post(tmp_path, "wake", "--end", "1e-6", "--segments", "0:1e-6"), "exactly one")
    failed(post(tmp_path, "wake"), "exactly one")
    failed(post(tmp_path, "wake", "--end", "3e-6"), "outside the data")


def mode_case(folder, first_tau, second_tau):
    # Row 1 (minimum) settles on the lowest input at 0.6 V, row 2 (maximum) on the highest at 1.7 V.
    t = np.arange(0, 2500 * NS, 0.1 * NS)
    enable = logic(t, [100 * NS, 1100 * NS, 1500 * NS])
    inputs = [np.where(t < 1300 * NS, 0.6 + 0.05 * k, 1.7 - 0.05 * k) for k in range(8)]
    first = exponential(t, 100 * NS, 2.0, 0.6 + 2 * MV, first_tau)
    second = exponential(t, 1500 * NS, 0.3, 1.7 - 3 * MV, second_tau)
    out = np.where(t < 1100 * NS, first, np.where(t < 1500 * NS, 0.3, second))
    write_wave(folder / "mode.data", ["time", "v(en)", "v(out)", *INPUTS], [t, enable, out, *inputs])


MODE_OPTIONS = ("--segments", "0:1e-6,1.2e-6:2.4e-6", "--modes", "min,max")


@pytest.mark.parametrize("first_tau, second_tau", [(20 * NS, 40 * NS), (40 * NS, 20 * NS)])
def test_post_mode(tmp_path, first_tau, second_tau):
    mode_case(tmp_path, first_tau, second_tau)
    values = figures(post(tmp_path, "mode", *MODE_OPTIONS))
    assert list(values) == ["settle_ns", "err_abs_max_mv", "ripple_mv", "min_settle_ns", "max_settle_ns",
                            "settle_1_ns", "settle_2_ns", "err_1_mv", "err_2_mv"]
    assert values["settle_1_ns"] == pytest.approx(first_tau / NS * math.log(1.398 / 4e-3), abs=0.3)
    assert values["settle_2_ns"] == pytest.approx(second_tau / NS * math.log(1.397 / 4e-3), abs=0.3)
    assert values["settle_ns"] == max(values["settle_1_ns"], values["settle_2_ns"])
    assert values["min_settle_ns"] == values["settle_1_ns"]
    assert values["max_settle_ns"] == values["settle_2_ns"]
    assert values["err_1_mv"] == pytest.approx(2.0, abs=1e-3)
    assert values["err_2_mv"] == pytest.approx(-3.0, abs=1e-3)
    assert values["err_abs_max_mv"] == pytest.approx(3.0, abs=1e-3)


def test_post_mode_picks_the_mode(tmp_path):
    # Read as two minimum rows, the second row sits 0.35 V above the lowest input.
    mode_case(tmp_path, 20 * NS, 20 * NS)
    values = figures(post(tmp_path, "mode", "--segments", "0:1e-6,1.2e-6:2.4e-6", "--modes", "min,min"))
    assert values["err_2_mv"] == pytest.approx(1.7e3 - 3.0 - 1.35e3, abs=1e-3)
    assert "max_settle_ns" not in values


def test_post_mode_rejects(tmp_path):
    failed(post(tmp_path, "mode", *MODE_OPTIONS), "mode.data: no such file")
    mode_case(tmp_path, 20 * NS, 20 * NS)
    failed(post(tmp_path, "mode", "--segments", "0:1e-6,1.2e-6:2.4e-6", "--modes", "min"), "1 modes for 2 segments")
    failed(post(tmp_path, "mode", "--segments", "0:1e-6", "--modes", "min,middle"), "neither min nor max")
    failed(post(tmp_path, "mode", "--segments", "0:1e-6,1.6e-6:2.4e-6", "--modes", "min,max"),
           "segment 2: en does not rise")
    (tmp_path / "mode.data").write_text(" time v(en) v(out)\n 0 0 x\n")
    failed(post(tmp_path, "mode", *MODE_OPTIONS), "mode.data")


def write_loop(path, gain, poles):
    mag, phase = loop_gain(gain, poles)
    write_wave(path, ["frequency", "tmag", "tphase"], [FREQ, mag, phase])


@pytest.mark.parametrize("names", [("loop_2.data", "loop_10.data", "loop_12.data"),
                                   ("loop_0.8.data", "loop_1.3.data", "loop_12.5.data")])
def test_post_loop_files(tmp_path, names):
    poles = (3e6, 1e6, 2e6)
    for name, pole in zip(names, poles):
        write_loop(tmp_path / name, 1000.0, [1e3, pole])
    values = figures(post(tmp_path, "loop"))
    for number, pole in enumerate(poles, 1):
        margin = phase_margin(FREQ, *loop_gain(1000.0, [1e3, pole]))
        assert values[f"pm_{number}_deg"] == pytest.approx(margin.pm_deg, abs=1e-3)
        assert values[f"fu_{number}_mhz"] == pytest.approx(margin.f_unity / 1e6, rel=1e-5)
        assert values[f"crossings_{number}"] == 1
    assert values["pm_deg"] == values["pm_2_deg"] < values["pm_3_deg"] < values["pm_1_deg"]


def test_post_loop_conditional(tmp_path):
    value = conditional_loop(FREQ)
    write_wave(tmp_path / "loop_1.data", ["frequency", "tmag", "tphase"],
               [FREQ, np.abs(value), np.degrees(np.angle(value))])
    write_loop(tmp_path / "loop_2.data", 1000.0, [1e3, 1e6])
    values = figures(post(tmp_path, "loop"))
    gains = conditional_gains(FREQ, np.abs(value), np.degrees(np.angle(value)))
    assert values["cond_crossings_1"] == 2
    assert values["cond_gain_1_db"] == pytest.approx(min(gains), abs=1e-3)
    assert values["cond_gain_min_db"] == pytest.approx(min(gains), abs=1e-3)
    assert values["cond_crossings_2"] == 0
    assert "cond_gain_2_db" not in values
    assert values["cond_crossings"] == 2


def test_post_loop_single_and_no_crossing(tmp_path):
    write_loop(tmp_path / "loop.data", 1000.0, [1e3, 1e6])
    values = figures(post(tmp_path, "loop"))
    assert list(values) == ["pm_deg", "cond_crossings", "pm_1_deg", "fu_1_mhz", "crossings_1", "cond_crossings_1"]
    assert values["cond_crossings_1"] == values["cond_crossings"] == 0

    write_loop(tmp_path / "loop.data", 0.5, [1e3, 1e6])
    failed(post(tmp_path, "loop"), "never crosses unity")


@pytest.mark.parametrize("poles, outer, inner", [
    ((3e6, 1e6, 2e6, 4e6), 2, 3),
    ((2e6, 4e6, 3e6, 1e6), 1, 4),
])
def test_post_loop_winners(tmp_path, poles, outer, inner):
    names = ("loop_3_0.8.data", "loop_3_1.3.data", "loop_5_0.8.data", "loop_5_1.3.data")
    for name, pole in zip(names, poles):
        write_loop(tmp_path / name, 1000.0, [1e3, pole])
    values = figures(post(tmp_path, "loop", "--winners", "outer:3,inner:5"))
    assert list(values)[:4] == ["pm_deg", "cond_crossings", "pm_outer_deg", "pm_inner_deg"]
    margins = [phase_margin(FREQ, *loop_gain(1000.0, [1e3, pole])).pm_deg for pole in poles]
    for number, margin in enumerate(margins, 1):
        assert values[f"pm_{number}_deg"] == pytest.approx(margin, abs=1e-3)
    assert values["pm_outer_deg"] == values[f"pm_{outer}_deg"]
    assert values["pm_inner_deg"] == values[f"pm_{inner}_deg"]
    assert values["pm_deg"] == pytest.approx(min(margins), abs=1e-3)
    assert "cond_gain_outer_db" not in values and "cond_gain_inner_db" not in values


def test_post_loop_winners_conditional(tmp_path):
    value = conditional_loop(FREQ)
    write_wave(tmp_path / "loop_5_1.8.data", ["frequency", "tmag", "tphase"],
               [FREQ, np.abs(value), np.degrees(np.angle(value))])
    write_loop(tmp_path / "loop_3_1.8.data", 1000.0, [1e3, 1e6])
    values = figures(post(tmp_path, "loop", "--winners", "outer:3,inner:5"))
    gains = conditional_gains(FREQ, np.abs(value), np.degrees(np.angle(value)))
    assert values["cond_gain_inner_db"] == pytest.approx(min(gains), abs=1e-3)
    assert values["cond_gain_min_db"] == values["cond_gain_inner_db"] == values["cond_gain_2_db"]
    assert "cond_gain_outer_db" not in values
    assert values["cond_crossings_1"] == 0
    assert values["cond_crossings"] == 2


@pytest.mark.parametrize("names, message", [
    (("loop.data", "loop_5_0.8.data"), "loop.data: --winners needs files named loop_CHANNEL_LEVEL.data"),
    (("loop_3_0.8.data", "loop_0.8.data"), "loop_0.8.data: --winners needs"),
    (("loop_3_0.8.data", "loop_5_0.8.data", "loop_7_0.8.data"), "channel(s) 7 of the loop files have no name"),
    (("loop_3_0.8.data", "loop_3_1.3.data"), "--winners names inner (channel 5), which none of the loop files has"),
])
def test_post_loop_winners_rejects(tmp_path, names, message):
    for name in names:
        write_loop(tmp_path / name, 1000.0, [1e3, 1e6])
    failed(post(tmp_path, "loop", "--winners", "outer:3,inner:5"), message)


@pytest.mark.parametrize("arguments, message", [
    (["scan"], "scan.data: no such file"),
    (["loop"], "no loop.data"),
    (["noise"], "invalid choice"),
    ([], "required"),
])
def test_post_input_errors(tmp_path, arguments, message):
    failed(post(tmp_path, *arguments), message)


def test_post_needs_signoff_dir(tmp_path):
    failed(post(tmp_path, "loop", signoff=False), "SIGNOFF_DIR is not set")
    failed(post(tmp_path / "absent", "loop"), "is not a folder")


def test_post_missing_column(tmp_path):
    t = np.arange(0, 100 * NS, 1 * NS)
    write_wave(tmp_path / "step.data", ["time", "v(vin3)"], [t, t])
    failed(post(tmp_path, "step", "--edges", "50e-9", "--settle-window", "1e-8"), "missing column(s) v(out)")


# ADDRESS

FLAGS = [f"v(flag{k})" for k in range(8)]
ADDRESS = ["v(win0)", "v(win1)", "v(win2)", "v(valid)", "v(multi)"]


def address_case(folder, first=(2, 0), second=(0, 1), valid_rows=(True, True), unknown=False):
    """Row 1 has channel 2 lowest, row 2 all eight inputs equal. first and second give the
    (win, multi) that the logic shows in each row."""
    t = np.arange(0, 2000 * NS, 0.5 * NS)
    rows = [(100 * NS, 900 * NS), (1000 * NS, 1900 * NS)]
    en = logic(t, [edge for row in rows for edge in row])
    scan_levels = [1.0, 0.95, 0.8, 0.85, 1.1, 1.2, 1.3, 1.4]
    inputs = np.array([np.where(t < 950 * NS, level, 1.3) for level in scan_levels])
    out = np.where(t < 950 * NS, 0.8, 1.3) + 0.3 * np.exp(-np.maximum(t - 100 * NS, 0) / (40 * NS))

    valid_edges, columns = [], {name: np.zeros_like(t) for name in ADDRESS}
    for (rise, fall), shown, present in zip(rows, (first, second), valid_rows):
        if not present:
            continue
        start, end = rise + 350 * NS, fall + 40 * NS
        valid_edges += [start, end]
        held = (t >= start) & (t < end)
        win, multi = shown
        for bit in range(3):
            columns[ADDRESS[bit]] = np.where(held & bool(win >> bit & 1), 1.2, columns[ADDRESS[bit]])
        columns["v(multi)"] = np.where(held & bool(multi), 1.2, columns["v(multi)"])
    columns["v(valid)"] = logic(t, valid_edges)
    if unknown:
        columns["v(win0)"] = np.where((t > 500 * NS) & (t < 1000 * NS), 0.6, columns["v(win0)"])
    flags = [np.where(t < 950 * NS, 1.2 * (k == 2), 1.2) for k in range(8)]
    write_wave(folder / "address.data", ["time", "v(en)", "v(out)", *ADDRESS, *INPUTS, *FLAGS],
               [t, en, out, *(columns[name] for name in ADDRESS), *inputs, *flags])


def test_post_address(tmp_path):
    address_case(tmp_path)
    values = figures(post(tmp_path, "address", "--rows", "2", "--flat", "2"))
    assert values["errors"] == 0
    assert values["time_ns"] == pytest.approx(350, abs=0.5)
    assert values["scan_flags_max"] == 1 and values["flat_flags_min"] == 8


@pytest.mark.parametrize("case, message", [
    (dict(first=(3, 0)), "row 1 at"),
    (dict(first=(2, 1)), "expected win 2 without multi"),
    (dict(second=(0, 0)), "expected multi"),
    (dict(valid_rows=(True, False)), "row 2: valid never rises"),
    (dict(unknown=True), "an unknown level"),
])
def test_post_address_counts_wrong_rows(tmp_path, case, message):
    address_case(tmp_path, **case)
    result = post(tmp_path, "address", "--rows", "2", "--flat", "2")
    assert result.returncode == 0
    assert "errors = 1" in result.stdout.splitlines()
    assert message in result.stderr


def test_post_address_missing_valid_counts_the_whole_row(tmp_path):
    address_case(tmp_path, valid_rows=(True, False))
    result = post(tmp_path, "address", "--rows", "2", "--flat", "2")
    assert "time_ns = 900" in result.stdout.splitlines()


def test_post_address_rejects(tmp_path):
    address_case(tmp_path)
    failed(post(tmp_path, "address", "--rows", "3", "--flat", "2"), "found 2 en intervals, expected 3")
    failed(post(tmp_path, "address", "--rows", "2", "--flat", "1,2"), "does not fit its flat row")
    failed(post(tmp_path, "address", "--rows", "2"), "does not fit its scan row")
    failed(post(tmp_path, "address", "--rows", "2", "--flat", "3"), "beyond the 2 rows")


# ADDRESS IN THE SCAN

SCAN_WINNERS = ((3, 0), (6, 0))     # lowest channel of each row of scan_case, without multi


def scan_address(delays, shown=SCAN_WINNERS):
    """Address columns for scan_case: en from 50 ns before each ready interval to 10 ns after
    it, and valid from the given delay after en until en falls."""
    t = np.arange(0, 2000 * NS, 0.5 * NS)
    rows = [(150 * NS, 710 * NS), (950 * NS, 1510 * NS)]
    columns = {name: np.zeros_like(t) for name in ADDRESS}
    columns["v(en)"] = logic(t, [edge for row in rows for edge in row])
    columns["v(valid)"] = logic(t, [edge for (rise, fall), delay in zip(rows, delays) for edge in (rise + delay, fall)])
    for (rise, fall), delay, (win, multi) in zip(rows, delays, shown):
        held = (t >= rise + delay) & (t < fall)
        for bit in range(3):
            columns[ADDRESS[bit]] = np.where(held & bool(win >> bit & 1), 1.2, columns[ADDRESS[bit]])
        columns["v(multi)"] = np.where(held & bool(multi), 1.2, columns["v(multi)"])

    first, second = (win for win, _ in SCAN_WINNERS)
    for k, name in enumerate(FLAGS):
        columns[name] = np.where(t < 850 * NS, 1.2 * (k == first), 1.2 * (k == second))
    return columns


@pytest.mark.parametrize("delays", [(300 * NS, 350 * NS), (350 * NS, 300 * NS)])
def test_post_scan_address(tmp_path, delays):
    scan_case(tmp_path, (2 * MV, -3 * MV), (0.5 * MV, 1.5 * MV), scan_address(delays))
    values = figures(post(tmp_path, "scan", "--rows", "2", "--address"))
    assert list(values)[:4] == ["err_abs_max_mv", "err_worst_mv", "ripple_mv", "rows"]
    assert values["err_abs_max_mv"] == pytest.approx(3.0, abs=1e-4)
    assert values["address_errors"] == 0
    assert values["address_time_ns"] == pytest.approx(350, abs=0.01)
    assert values["address_time_1_ns"] == pytest.approx(delays[0] / NS, abs=0.01)
    assert values["address_time_2_ns"] == pytest.approx(delays[1] / NS, abs=0.01)
    assert values["address_scan_flags_max"] == 1
    assert "address_flat_flags_min" not in values


def test_post_scan_without_address_ignores_its_columns(tmp_path):
    scan_case(tmp_path, (2 * MV, -3 * MV), (0.5 * MV, 1.5 * MV), scan_address((300 * NS, 350 * NS)))
    values = figures(post(tmp_path, "scan", "--rows", "2"))
    assert list(values) == ["err_abs_max_mv", "err_worst_mv", "ripple_mv", "rows"]


@pytest.mark.parametrize("shown, message", [
    (((3, 0), (5, 0)), "row 2 at"),
    (((3, 1), (6, 0)), "expected win 3 without multi"),
])
def test_post_scan_address_counts_wrong_rows(tmp_path, shown, message):
    scan_case(tmp_path, (2 * MV, -3 * MV), (0.5 * MV, 1.5 * MV), scan_address((300 * NS, 350 * NS), shown))
    result = post(tmp_path, "scan", "--rows", "2", "--address")
    assert result.returncode == 0
    assert "address_errors = 1" in result.stdout.splitlines()
    assert message in result.stderr


def test_post_scan_address_rejects(tmp_path):
    scan_case(tmp_path, (2 * MV, -3 * MV), (0.5 * MV, 1.5 * MV))
    failed(post(tmp_path, "scan", "--rows", "2", "--address"), "missing column(s) v(en)")

    scan_case(tmp_path, (2 * MV, -3 * MV), (0.5 * MV, 1.5 * MV), scan_address((300 * NS, 350 * NS)))
    failed(post(tmp_path, "scan", "--address"), "--address needs --rows")

    path = tmp_path / "scan.data"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].rsplit(" ", 1)[0]
    path.write_text("\n".join(lines) + "\n")
    failed(post(tmp_path, "scan", "--rows", "2", "--address"), "scan.data:41: 24 values for 25 columns")
