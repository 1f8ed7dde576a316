import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, waves
from measure import model

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "witmin.osdi"
NS = 1e-9
MV = 1e-3


def ngspice(folder, deck, osdi=True):
    lines = ["set num_threads=1", "set numdgt=10"] + [f"osdi {OSDI}"] * osdi
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, HOME=str(folder))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def echoed(text, name):
    return float(re.search(rf"(?m)^{name}\s*=\s*(\S+)", text)[1])


# ROWS

def test_rows_put_each_channel_lowest_once():
    table = model.row_levels(model.ROWS)
    lowest = [int(np.argmin(values)) for values in table]
    assert sorted(lowest) == list(range(8))
    for (channel, level, runner_up), values in zip(model.ROWS, table):
        ordered = sorted(values)
        assert values[channel] == pytest.approx(level)
        assert values[runner_up] == pytest.approx(level + 50 * MV)
        assert ordered[1] - ordered[0] == pytest.approx(50 * MV)
        assert ordered[2] - ordered[1] == pytest.approx(50 * MV)
    levels = [level for _, level, _ in model.ROWS]
    assert min(levels) == pytest.approx(0.8) and max(levels) == pytest.approx(1.8)


def test_maximum_rows_put_each_channel_highest_once():
    table = model.row_levels(model.MAX_ROWS, model.MAXIMUM)
    highest = [int(np.argmax(values)) for values in table]
    assert sorted(highest) == list(range(8))
    for (channel, level, runner_up), values in zip(model.MAX_ROWS, table):
        ordered = sorted(values, reverse=True)
        assert values[channel] == pytest.approx(level)
        assert values[runner_up] == pytest.approx(level - 50 * MV)
        assert ordered[0] - ordered[1] == pytest.approx(50 * MV)
        assert ordered[1] - ordered[2] == pytest.approx(50 * MV)
        assert min(values) >= 0.8 - 1e-12
    levels = [level for _, level, _ in model.MAX_ROWS]
    assert min(levels) == pytest.approx(1.2) and max(levels) == pytest.approx(1.8)


def test_rows_of_one_row_in_both_modes():
    rows = [(2, 1.5, 6)]
    lowest = [1.6, 1.65, 1.5, 1.7, 1.75, 1.8, 1.55, 1.85]
    highest = [1.4, 1.35, 1.5, 1.3, 1.25, 1.2, 1.45, 1.15]
    np.testing.assert_allclose(model.row_levels(rows, model.MINIMUM)[0], lowest, atol=1e-12)
    np.testing.assert_allclose(model.row_levels(rows, model.MAXIMUM)[0], highest, atol=1e-12)


@pytest.mark.parametrize("mode", [0, 1])
@pytest.mark.parametrize("rows", [[(2, 1.0, 2)], [(8, 1.0, 1)], [(0, 1.0, -1)]])
def test_rows_reject_channels(rows, mode):
    with pytest.raises(MeasureError, match="channels"):
        model.row_levels(rows, mode)


@pytest.mark.parametrize("mode", [2, -1, "max", None])
def test_rows_reject_mode(mode):
    with pytest.raises(MeasureError, match="mode"):
        model.row_levels(model.MAX_ROWS, mode)


def test_sources_hold_each_row(tmp_path):
    table = model.row_levels([(5, 0.9, 2), (1, 1.7, 6), (3, 1.25, 0)])
    rows = model.sources(table, 300 * NS)
    assert rows.count("pwl(") == 8
    assert ".tran 0.5n 900n 0 1n" in rows

    loads = "".join(f"r{k} src{k} 0 1k\n" for k in range(8))
    measures = "".join(f"meas tran row{n}_{k} find v(src{k}) at={300 * n + 290}n\n" for n in range(3) for k in range(8))
    text = ngspice(tmp_path, f"rows\n{rows}{loads}.control\nrun\n{measures}.endc\n.end\n", osdi=False)
    for n in range(3):
        for k in range(8):
            assert echoed(text, f"row{n}_{k}") == pytest.approx(table[n][k], abs=1e-9)


def test_sources_reject():
    with pytest.raises(MeasureError, match="no rows"):
        model.sources([], 700 * NS)
    with pytest.raises(MeasureError, match="too short"):
        model.sources(model.row_levels(model.ROWS), 10 * NS)
    for step in (0, -1 * NS, 11 * NS):
        with pytest.raises(MeasureError, match="time step"):
            model.sources(model.row_levels(model.ROWS), 700 * NS, step)


def test_sources_of_the_maximum_mode():
    rows = model.sources(model.row_levels(model.MAX_ROWS, model.MAXIMUM), model.MAX_ROW_TIME, model.MAX_SCAN_STEP)
    assert rows.endswith(".tran 0.5n 4000n 0 5n\n")
    assert model.sources(model.row_levels(model.ROWS), model.ROW_TIME).endswith(".tran 0.5n 5600n 0 1n\n")


# ROW SAMPLES

def staircase(levels, row_time, tau, step=0.1 * NS):
    t = np.arange(0, len(levels) * row_time + step / 2, step)
    out = np.full_like(t, levels[0])
    for row in range(1, len(levels)):
        start = row * row_time
        late = t >= start
        out[late] = levels[row] + (levels[row - 1] - levels[row]) * np.exp(-(t[late] - start) / tau)
    return t, out


def test_row_samples_of_settled_rows():
    levels = [0.8, 1.8, 1.1, 1.5]
    t, out = staircase(levels, 700 * NS, 20 * NS)
    samples = model.row_samples(t, out, 700 * NS, 4)
    np.testing.assert_allclose([value for value, _ in samples], levels, atol=1e-9)
    np.testing.assert_allclose(model.settled(samples, "model"), levels, atol=1e-9)


def test_settled_names_the_moving_row():
    # 150 ns rows with tau of 40 ns: the sample point of row 3 sits 3.5 tau after its edge.
    t, out = staircase([0.8, 0.8, 1.8], 150 * NS, 40 * NS)
    samples = model.row_samples(t, out, 150 * NS, 3)
    assert samples[2][1] > 50 * MV
    with pytest.raises(MeasureError, match=r"transistor OUT still moves") as caught:
        model.settled(samples, "transistor")
    assert "row 3: " in str(caught.value)
    assert "row 1" not in str(caught.value) and "row 2" not in str(caught.value)


def test_row_samples_outside_the_data():
    t, out = staircase([0.8, 1.8], 700 * NS, 20 * NS)
    with pytest.raises(MeasureError, match="outside the data"):
        model.row_samples(t, out, 700 * NS, 3)


# POLE

def test_pole_of_single_pole():
    f = np.logspace(5, 9, 161)
    corner = 8e6
    magnitude = 0.999 / np.sqrt(1 + (f / corner) ** 2)
    assert model.pole_tau(f, magnitude) == pytest.approx(1 / (2 * math.pi * corner), rel=5e-3)


def test_pole_of_peaked_response():
    # Second order with Q = 1: the -3 dB point lies above the natural frequency.
    f = np.logspace(5, 9, 4001)
    natural, quality = 10e6, 1.0
    x = f / natural
    magnitude = 1 / np.sqrt((1 - x ** 2) ** 2 + (x / quality) ** 2)
    corner = natural * math.sqrt((2 - 1 / quality ** 2 + math.sqrt((2 - 1 / quality ** 2) ** 2 + 4)) / 2)
    assert model.pole_tau(f, magnitude) == pytest.approx(1 / (2 * math.pi * corner), rel=2e-3)


@pytest.mark.parametrize("f, m, message", [
    ([1e5, 1e6, 1e7], [1.0, 0.9, 0.8], "stays within 3 dB"),
    ([1e5, 1e6, 1e7], [1.0, 0.0, 0.1], "positive"),
    ([1e5, 1e6, 1e7], [1.0, float("nan"), 0.1], "finite"),
    ([1e6, 1e5, 1e7], [1.0, 0.5, 0.1], "does not increase"),
    ([1e5, 1e6], [1.0, 0.5, 0.1], "one length"),
])
def test_pole_rejects(f, m, message):
    with pytest.raises(MeasureError, match=message):
        model.pole_tau(f, m)


# SLEW

def ramp(t, start, before, after, rate):
    end = start + abs(after - before) / rate
    return np.interp(t, [start, end], [before, after])


T_STEP = np.arange(0, 400 * NS, 0.05 * NS)


@pytest.mark.parametrize("rate", [30e6, 15e6])
def test_slew_of_ramps(rate):
    rising = ramp(T_STEP, 50 * NS, 0.8, 1.8, rate)
    falling = ramp(T_STEP, 50 * NS, 1.8, 0.8, rate)
    assert model.slew(T_STEP, rising, 45 * NS, 395 * NS, "rise") == pytest.approx(rate, rel=1e-3)
    assert model.slew(T_STEP, falling, 45 * NS, 395 * NS, "fall") == pytest.approx(-rate, rel=1e-3)


def test_slew_takes_first_crossings_of_an_undershoot():
    falling = ramp(T_STEP, 50 * NS, 1.8, 0.65, 20e6)
    falling = np.where(T_STEP > 107.5 * NS, 0.8 - 0.15 * np.exp(-(T_STEP - 107.5 * NS) / (20 * NS)), falling)
    # 20 % and 80 % of the 1 V move are crossed on the ramp, before the undershoot.
    assert model.slew(T_STEP, falling, 45 * NS, 395 * NS, "fall") == pytest.approx(-20e6, rel=1e-3)


def test_slew_rejects_wrong_direction_and_small_steps():
    rising = ramp(T_STEP, 50 * NS, 0.8, 1.8, 30e6)
    with pytest.raises(MeasureError, match="not a fall"):
        model.slew(T_STEP, rising, 45 * NS, 395 * NS, "fall")
    small = ramp(T_STEP, 50 * NS, 0.8, 1.2, 30e6)
    with pytest.raises(MeasureError, match="not a rise"):
        model.slew(T_STEP, small, 45 * NS, 395 * NS, "rise")
    with pytest.raises(MeasureError, match="direction"):
        model.slew(T_STEP, rising, 45 * NS, 395 * NS, "up")


# DECK VALUES

def test_log_values():
    text = "noise\noffset_0 = 0.00425\nro_0 = 0.4\noffset_1 = -3.0e-3\n"
    assert model.log_values(text, ["offset_0", "offset_1"]) == [0.00425, -0.003]


@pytest.mark.parametrize("text, message", [
    ("offset_0 = 1\n", "not printed: offset_1"),
    ("offset_0 = 1\noffset_1 = 2\noffset_0 = 3\n", "twice"),
    ("offset_0 = abc\noffset_1 = 2\n", "not a number"),
    ("offset_0 = nan\noffset_1 = 2\n", "nan"),
])
def test_log_values_reject(text, message):
    with pytest.raises(MeasureError, match=message):
        model.log_values(text, ["offset_0", "offset_1"])


# FIT

@pytest.mark.parametrize("taus, resistances", [
    ([20 * NS, 14 * NS, 12 * NS], [0.4, 0.3, 0.5]),
    ([12 * NS, 14 * NS, 20 * NS], [0.5, 0.3, 0.4]),
])
def test_fit_takes_slowest_pole_and_largest_ro(taus, resistances):
    parameters = model.fit([4.2e-3, 2.3e-3, -3.0e-3], taus, resistances, 30e6, -17e6)
    assert parameters == {"offset_low": 4.2e-3, "offset_mid": 2.3e-3, "offset_high": -3.0e-3,
                          "rise": 30e6, "fall": 17e6, "tau": 20 * NS, "ro": 0.5}
    names = dict(model.figures(parameters))
    assert names["offset_high_mv"] == pytest.approx(-3.0)
    assert names["offset_abs_max_mv"] == pytest.approx(4.2)
    assert names["fall_v_per_us"] == pytest.approx(17.0)
    assert names["tau_ns"] == pytest.approx(20.0)


@pytest.mark.parametrize("offsets, largest", [([4e-3, 1e-3, -6e-3], 6.0), ([-6e-3, 1e-3, 4e-3], 6.0), ([1e-3, 7e-3, -2e-3], 7.0)])
def test_largest_offset_keeps_magnitude(offsets, largest):
    parameters = model.fit(offsets, [1e-8] * 3, [1.0] * 3, 30e6, -17e6)
    assert dict(model.figures(parameters))["offset_abs_max_mv"] == pytest.approx(largest)


@pytest.mark.parametrize("taus, resistances", [
    ([16 * NS, 12 * NS, 13 * NS], [0.67, 0.25, 0.26]),
    ([13 * NS, 12 * NS, 16 * NS], [0.26, 0.25, 0.67]),
])
def test_fit_of_the_maximum_mode(taus, resistances):
    parameters = model.fit([3.8e-3, 0.05e-3, -0.3e-3], taus, resistances, 16e6, -22e6, "max_")
    assert parameters == {"max_offset_low": 3.8e-3, "max_offset_mid": 0.05e-3, "max_offset_high": -0.3e-3,
                          "max_rise": 16e6, "max_fall": 22e6, "max_tau": 16 * NS, "max_ro": 0.67}
    names = dict(model.figures(parameters, "max_"))
    assert list(names) == ["max_offset_low_mv", "max_offset_mid_mv", "max_offset_high_mv", "max_offset_abs_max_mv",
                           "max_rise_v_per_us", "max_fall_v_per_us", "max_tau_ns", "max_ro_ohm"]
    assert names["max_offset_abs_max_mv"] == pytest.approx(3.8)
    assert names["max_fall_v_per_us"] == pytest.approx(22.0)
    assert names["max_tau_ns"] == pytest.approx(16.0)
    assert names["max_ro_ohm"] == pytest.approx(0.67)


@pytest.mark.parametrize("offsets, largest", [([0.3e-3, 0.1e-3, -5e-3], 5.0), ([-5e-3, 0.1e-3, 0.3e-3], 5.0)])
def test_largest_maximum_mode_offset_keeps_magnitude(offsets, largest):
    parameters = model.fit(offsets, [1e-8] * 3, [1.0] * 3, 16e6, -22e6, "max_")
    assert dict(model.figures(parameters, "max_"))["max_offset_abs_max_mv"] == pytest.approx(largest)


def test_fit_rejects():
    with pytest.raises(MeasureError, match="rise"):
        model.fit([0, 0, 0], [1e-8] * 3, [1] * 3, -30e6, -17e6)
    with pytest.raises(MeasureError, match="rise"):
        model.fit([0, 0, 0], [1e-8] * 3, [1] * 3, 30e6, 17e6)
    with pytest.raises(MeasureError, match="each of 3 levels"):
        model.fit([0, 0], [1e-8] * 3, [1] * 3, 30e6, -17e6)


@pytest.mark.parametrize("model_out, transistor_out, largest", [
    ([1.0, 1.5, 0.8], [1.001, 1.497, 0.8], 3e-3),
    ([1.001, 1.497, 0.8], [1.0, 1.5, 0.8], 3e-3),
])
def test_agreement_takes_largest_magnitude(model_out, transistor_out, largest):
    found, differences = model.agreement(model_out, transistor_out)
    assert found == pytest.approx(largest)
    np.testing.assert_allclose(differences, np.array(model_out) - np.array(transistor_out))


def test_agreement_rejects_unequal_rows():
    with pytest.raises(MeasureError, match="2 model rows against 3"):
        model.agreement([1, 2], [1, 2, 3])


# BLOCK RUNS

MAXIMUM = model.MODES[1]
BLOCKS_LOG = ("offset_0 = 0.0038\nro_0 = 0.67\noffset_1 = 4.7E-05\nro_1 = 0.25\n"
              "offset_2 = -0.0003\nro_2 = 0.26\n")


def write_table(path, names, columns):
    lines = ["  ".join(names)] + ["  ".join(f"{value:.10e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def write_blocks(folder, taus, rise, fall):
    """Pole files of single poles and a slew file of two ramps, as blocks_max.sp writes them."""
    f = np.logspace(5, 9, 161)
    for n, tau in enumerate(taus):
        write_table(folder / f"pole_{n}", ["frequency", "mag(v(out))"], [f, 0.95 / np.sqrt(1 + (2 * math.pi * f * tau) ** 2)])
    t = np.arange(0, model.MAX_STEP_END + 0.05 * NS, 0.05 * NS)
    up, down = model.MAX_STEP_EDGES
    out = np.minimum(ramp(t, up, 1.2, 1.8, rise), ramp(t, down, 1.8, 1.2, fall))
    write_table(folder / "slew.data", ["time", "v(vin3)", "v(out)"], [t, np.full_like(t, 1.2), out])


def test_block_parameters_of_the_maximum_mode(tmp_path):
    write_blocks(tmp_path, [12 * NS, 16 * NS, 13 * NS], 16e6, 22e6)
    parameters = model.block_parameters(MAXIMUM, tmp_path, BLOCKS_LOG)
    assert parameters == pytest.approx({"max_offset_low": 3.8e-3, "max_offset_mid": 4.7e-5, "max_offset_high": -3e-4,
                                        "max_rise": 16e6, "max_fall": 22e6, "max_tau": 16 * NS, "max_ro": 0.67},
                                       rel=5e-3)


@pytest.mark.parametrize("change, message", [
    (("ro_2 = 0.26\n", ""), "not printed: ro_2"),
    (("offset_1 = 4.7E-05", "offset_1 = 4.7E-05.1"), "not a number"),
    (("ro_0 = 0.67", "ro_0 = inf"), "inf"),
    (("offset_0 = 0.0038\n", "offset_0 = 0.0038\noffset_0 = 0.0038\n"), "twice"),
])
def test_block_parameters_reject_the_log(tmp_path, change, message):
    write_blocks(tmp_path, [12 * NS, 16 * NS, 13 * NS], 16e6, 22e6)
    with pytest.raises(MeasureError, match=message):
        model.block_parameters(MAXIMUM, tmp_path, BLOCKS_LOG.replace(*change))


def test_block_parameters_reject_the_files(tmp_path):
    write_blocks(tmp_path, [12 * NS, 16 * NS, 13 * NS], 16e6, 22e6)
    (tmp_path / "pole_1").unlink()
    with pytest.raises(MeasureError, match="pole_1: no such file"):
        model.block_parameters(MAXIMUM, tmp_path, BLOCKS_LOG)

    write_blocks(tmp_path, [12 * NS, 16 * NS, 13 * NS], 16e6, 22e6)
    (tmp_path / "pole_2").write_text("frequency mag(v(out))\n1e5 0.95\n1e6 abc\n")
    with pytest.raises(MeasureError, match="pole_2"):
        model.block_parameters(MAXIMUM, tmp_path, BLOCKS_LOG)

    # A step that never comes back down is no fall.
    write_blocks(tmp_path, [12 * NS, 16 * NS, 13 * NS], 16e6, 22e6)
    t = np.arange(0, model.MAX_STEP_END + 0.05 * NS, 0.05 * NS)
    write_table(tmp_path / "slew.data", ["time", "v(vin3)", "v(out)"],
                [t, np.full_like(t, 1.2), ramp(t, model.MAX_STEP_EDGES[0], 1.2, 1.8, 16e6)])
    with pytest.raises(MeasureError, match="not a fall"):
        model.block_parameters(MAXIMUM, tmp_path, BLOCKS_LOG)


@pytest.mark.parametrize("mode", model.MODES)
def test_blocks_decks_step_where_the_bench_reads(mode):
    text = (model.DECKS / mode.blocks).read_text()
    source = re.search(r"(?m)^vsrc3 .*pwl\(([^)]*)\)", text)[1].split()
    times = [float(value.rstrip("n")) * NS for value in source[0::2]]
    assert times[2] == pytest.approx(mode.edges[0] + 2 * NS) and times[4] == pytest.approx(mode.edges[1] + 2 * NS)
    end = re.search(r"(?m)^tran \S+ (\S+)n ", text)[1]
    assert float(end) * NS == pytest.approx(mode.end)
    levels = re.search(r"(?m)^foreach level (.*)$", text)[1].split()
    assert [float(level) for level in levels] == list(mode.levels)


# SCAN OF ONE MODE

def test_compare_the_maximum_mode(tmp_path, monkeypatch):
    levels = [level for _, level, _ in model.MAX_ROWS]

    def simulate(path, temperature, settings=None):
        shift = {"scan_max.sp": 1.0 * MV, "scan_model.sp": 0.4 * MV}[path.name]
        t, out = staircase([level + shift for level in levels], model.MAX_ROW_TIME, 20 * NS)
        name = "scan_model.data" if path.name == "scan_model.sp" else "scan.data"
        write_table(path.parent / name, ["time", "v(out)"], [t, out])
        return ""

    monkeypatch.setattr(model, "simulate", simulate)
    parameters = model.fit([3.8e-3, 0.05e-3, -0.3e-3], [16 * NS] * 3, [0.67] * 3, 16e6, -22e6, "max_")
    largest, differences = model.compare(MAXIMUM, tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice",
                                         27.0, parameters)
    assert largest == pytest.approx(0.6 * MV, abs=1e-9)
    np.testing.assert_allclose(differences, -0.6 * MV, atol=1e-9)
    card = (tmp_path / "model_card.sp").read_text()
    assert card.startswith(".model witmin_fit witmin mode=1 max_offset_low=0.0038 ")
    assert f"{model.MAX_ROW_TIME * len(levels) * 1e9:.9g}n" in (tmp_path / "rows.sp").read_text()
    assert "awake_max.sp" in (tmp_path / "scan_max.sp").read_text()


def test_compare_names_the_unsettled_mode(tmp_path, monkeypatch):
    def simulate(path, temperature, settings=None):
        # The model's OUT still rings in the last row.
        t, out = staircase([1.2] * len(model.MAX_ROWS), model.MAX_ROW_TIME, 20 * NS)
        if path.name == "scan_model.sp":
            out = out + 5 * MV * np.sin(2 * math.pi * t / (50 * NS)) * (t > 7 * model.MAX_ROW_TIME)
        name = "scan_model.data" if path.name == "scan_model.sp" else "scan.data"
        write_table(path.parent / name, ["time", "v(out)"], [t, out])
        return ""

    monkeypatch.setattr(model, "simulate", simulate)
    parameters = model.fit([0, 0, 0], [16 * NS] * 3, [0.67] * 3, 16e6, -22e6, "max_")
    with pytest.raises(MeasureError, match="maximum-mode model OUT still moves") as caught:
        model.compare(MAXIMUM, tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 27.0, parameters)
    assert "row 8: " in str(caught.value)


# INPUTS OF THE BENCH

HEADER = (".lib /kit/models/cornerMOSlv.lib mos_tt\n.lib /kit/models/cornerMOShv.lib mos_tt\n"
          ".option seed=1\n.temp 27\n.param vdd=3.3\n")
NETLIST = "".join(f".subckt {cell} A B\nx1 A B B B sg13_hv_nmos w=1u l=1u\n.ends {cell}\n" for cell in model.CELLS)


def test_check_inputs(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(HEADER)
    netlist.write_text(NETLIST)
    model.check_inputs(header, netlist, "tt", 27.0)
    with pytest.raises(MeasureError, match="process ss"):
        model.check_inputs(header, netlist, "ss", 27.0)
    with pytest.raises(MeasureError, match="-20"):
        model.check_inputs(header, netlist, "tt", -20.0)
    netlist.write_text(NETLIST.replace(".subckt shunt", ".subckt nokit"))
    with pytest.raises(MeasureError, match="no subcircuit shunt"):
        model.check_inputs(header, netlist, "tt", 27.0)
    netlist.write_text(NETLIST.replace("sg13_hv_nmos", "nokit_nmos"))
    with pytest.raises(MeasureError, match="no sg13_hv transistors"):
        model.check_inputs(header, netlist, "tt", 27.0)


def test_deck_fills_paths(tmp_path):
    folder = tmp_path.resolve()
    path = model.deck("scan.sp", tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    text = path.read_text()
    assert f".include {folder}/header.spice" in text
    assert f".include {folder}/cells.spice" in text
    assert f".include {folder}/rows.sp" in text
    assert f".include {ROOT}/cells/witmin.spice" in text
    with pytest.raises(MeasureError, match="SIGNOFF_NETLIST"):
        model.deck("scan.sp", tmp_path, tmp_path / "header.spice")


def test_maximum_mode_decks_fill_paths(tmp_path):
    folder = tmp_path.resolve()
    for name in ("blocks_max.sp", "scan_max.sp"):
        text = model.deck(name, tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice").read_text()
        assert f".include {folder}/cells.spice" in text
        assert f".include {ROOT}/bench/include/awake_max.sp" in text
        assert "awake.sp" not in text
        with pytest.raises(MeasureError, match="SIGNOFF_NETLIST"):
            model.deck(name, tmp_path, tmp_path / "header.spice")


def test_simulate_refuses_failed_runs(tmp_path, monkeypatch):
    monkeypatch.setenv("HOME", str(tmp_path))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    good = tmp_path / "good.sp"
    good.write_text("good\n.temp 27\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n")
    assert "v(a) = 1" in model.simulate(good, 27.0)
    with pytest.raises(MeasureError, match=r"analyses at \[27.0\] C, the corner is at 85 C"):
        model.simulate(good, 85.0)

    bad = tmp_path / "bad.sp"
    bad.write_text("bad\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet x = v(nothere)\n.endc\n.end\n")
    with pytest.raises(MeasureError, match="ngspice failed"):
        model.simulate(bad, 27.0)

    idle = tmp_path / "idle.sp"
    idle.write_text("idle\nv1 a 0 1\nr1 a 0 1k\n.control\necho nothing\nquit 0\n.endc\n.end\n")
    with pytest.raises(MeasureError, match="no analysis"):
        model.simulate(idle, 27.0)


# THE VERILOG-A MODEL

MINIMUM_PARAMETERS = {"offset_low": 10 * MV, "offset_mid": -2 * MV, "offset_high": -6 * MV,
                      "rise": 40e6, "fall": 10e6, "tau": 2 * NS, "ro": 2.0}
MAXIMUM_PARAMETERS = {"max_offset_low": -4 * MV, "max_offset_mid": 1 * MV, "max_offset_high": 7 * MV,
                      "max_rise": 15e6, "max_fall": 25e6, "max_tau": 3 * NS, "max_ro": 0.5}
CARD = model.model_card(MINIMUM_PARAMETERS)
MAX_CARD = model.model_card({"mode": 1, **MINIMUM_PARAMETERS, **MAXIMUM_PARAMETERS})


def quadratic(level):
    # through (0.8, 10 mV), (1.3, -2 mV) and (1.8, -6 mV)
    return np.polyval(np.polyfit([0.8, 1.3, 1.8], [10 * MV, -2 * MV, -6 * MV], 2), level)


def max_quadratic(level):
    # through (1.2, -4 mV), (1.5, 1 mV) and (1.8, 7 mV)
    return np.polyval(np.polyfit([1.2, 1.5, 1.8], [-4 * MV, 1 * MV, 7 * MV], 2), level)


def model_deck(sources, control, card=CARD):
    return ("witmin model\n" + card
            + "nmodel in0 in1 in2 in3 in4 in5 in6 in7 out 0 witmin_fit\n" + sources
            + ".control\nset wr_singlescale\nset wr_vecnames\n" + control + "\n.endc\n.end\n")


def test_model_selects_the_lowest_with_its_offset(tmp_path):
    cases = [(0, 0.8), (7, 1.05), (3, 1.3), (5, 1.55), (2, 1.8)]
    sources = "".join(f"v{k} in{k} 0 2.0\n" for k in range(8)) + "iload out 0 0\n"
    control = ""
    for number, (channel, level) in enumerate(cases):
        control += "".join(f"alter v{k} dc = {level + 0.05 * ((k - channel) % 8):.4f}\n" for k in range(8))
        control += f"op\nlet out_{number} = v(out)\nprint out_{number}\n"
    # Two equal lowest inputs give the smooth minimum's bias of width * ln 2.
    control += "".join(f"alter v{k} dc = 1.5\n" for k in range(8)) + "alter v1 dc = 1.3\nalter v6 dc = 1.3\n"
    control += "op\nlet out_tie = v(out)\nprint out_tie\n"
    # A current out of OUT drops across ro.
    control += "alter iload dc = 1m\nop\nlet out_load = v(out)\nprint out_load\n"
    text = ngspice(tmp_path, model_deck(sources, control))
    for number, (_, level) in enumerate(cases):
        assert echoed(text, f"out_{number}") == pytest.approx(level + quadratic(level), abs=1e-6)
    tie = 1.3 - 0.5 * MV * math.log(2)
    assert echoed(text, "out_tie") == pytest.approx(tie + quadratic(tie), abs=1e-6)
    assert echoed(text, "out_load") - echoed(text, "out_tie") == pytest.approx(-2e-3, abs=1e-6)


def test_model_slews_and_settles(tmp_path):
    sources = ("v0 in0 0 pwl(0 0.8 50n 0.8 51n 1.8 300n 1.8 301n 0.8)\n"
               + "".join(f"v{k} in{k} 0 2.0\n" for k in range(1, 8)) + "cload out 0 2p\n")
    control = "tran 0.05n 600n 0 0.05n\nwrdata step.data v(out)"
    ngspice(tmp_path, model_deck(sources, control))
    data = waves.read(tmp_path / "step.data")
    t, out = data["time"], data["v(out)"]
    assert model.slew(t, out, 45 * NS, 295 * NS, "rise") == pytest.approx(40e6, rel=0.03)
    assert model.slew(t, out, 295 * NS, 595 * NS, "fall") == pytest.approx(-10e6, rel=0.03)
    assert np.interp(290 * NS, t, out) == pytest.approx(1.8 + quadratic(1.8), abs=1e-5)
    assert np.interp(590 * NS, t, out) == pytest.approx(0.8 + quadratic(0.8), abs=1e-5)


def test_model_pole(tmp_path):
    sources = "v0 in0 0 dc 1.3 ac 1\n" + "".join(f"v{k} in{k} 0 2.0\n" for k in range(1, 8))
    control = "ac dec 100 1e5 1e10\nwrdata pole.data mag(v(out))"
    ngspice(tmp_path, model_deck(sources, control))
    data = waves.read(tmp_path / "pole.data")
    assert model.pole_tau(data["frequency"], data["mag(v(out))"]) == pytest.approx(2 * NS, rel=0.02)


def test_model_minimum_mode_ignores_maximum_parameters(tmp_path):
    card = model.model_card({"mode": 0, **MINIMUM_PARAMETERS, **MAXIMUM_PARAMETERS})
    sources = "".join(f"v{k} in{k} 0 {1.1 + 0.05 * k:.2f}\n" for k in range(8))
    text = ngspice(tmp_path, model_deck(sources, "op\nprint v(out)", card))
    assert echoed(text, r"v\(out\)") == pytest.approx(1.1 + quadratic(1.1), abs=1e-6)


def test_model_selects_the_highest_with_its_offset(tmp_path):
    cases = [(0, 1.2), (7, 1.35), (3, 1.5), (5, 1.65), (2, 1.8)]
    sources = "".join(f"v{k} in{k} 0 1.0\n" for k in range(8)) + "iload out 0 0\n"
    control = ""
    for number, (channel, level) in enumerate(cases):
        control += "".join(f"alter v{k} dc = {level - 0.05 * ((k - channel) % 8):.4f}\n" for k in range(8))
        control += f"op\nlet out_{number} = v(out)\nprint out_{number}\n"
    # Two equal highest inputs lift the smooth maximum by width * ln 2.
    control += "".join(f"alter v{k} dc = 1.3\n" for k in range(8)) + "alter v1 dc = 1.5\nalter v6 dc = 1.5\n"
    control += "op\nlet out_tie = v(out)\nprint out_tie\n"
    control += "alter iload dc = 1m\nop\nlet out_load = v(out)\nprint out_load\n"
    text = ngspice(tmp_path, model_deck(sources, control, MAX_CARD))
    for number, (_, level) in enumerate(cases):
        assert echoed(text, f"out_{number}") == pytest.approx(level + max_quadratic(level), abs=1e-6)
    tie = 1.5 + 0.5 * MV * math.log(2)
    assert echoed(text, "out_tie") == pytest.approx(tie + max_quadratic(tie), abs=1e-6)
    assert echoed(text, "out_load") - echoed(text, "out_tie") == pytest.approx(-0.5e-3, abs=1e-6)


def test_model_slews_and_settles_in_the_maximum_mode(tmp_path):
    sources = ("v0 in0 0 pwl(0 1.2 50n 1.2 51n 1.8 300n 1.8 301n 1.2)\n"
               + "".join(f"v{k} in{k} 0 1.0\n" for k in range(1, 8)) + "cload out 0 2p\n")
    control = "tran 0.05n 600n 0 0.05n\nwrdata step.data v(out)"
    ngspice(tmp_path, model_deck(sources, control, MAX_CARD))
    data = waves.read(tmp_path / "step.data")
    t, out = data["time"], data["v(out)"]
    assert model.slew(t, out, 45 * NS, 295 * NS, "rise") == pytest.approx(15e6, rel=0.03)
    assert model.slew(t, out, 295 * NS, 595 * NS, "fall") == pytest.approx(-25e6, rel=0.03)
    assert np.interp(290 * NS, t, out) == pytest.approx(1.8 + max_quadratic(1.8), abs=1e-5)
    assert np.interp(590 * NS, t, out) == pytest.approx(1.2 + max_quadratic(1.2), abs=1e-5)


def test_model_pole_in_the_maximum_mode(tmp_path):
    sources = "v0 in0 0 dc 1.5 ac 1\n" + "".join(f"v{k} in{k} 0 1.0\n" for k in range(1, 8))
    control = "ac dec 100 1e5 1e10\nwrdata pole.data mag(v(out))"
    ngspice(tmp_path, model_deck(sources, control, MAX_CARD))
    data = waves.read(tmp_path / "pole.data")
    assert model.pole_tau(data["frequency"], data["mag(v(out))"]) == pytest.approx(3 * NS, rel=0.02)
