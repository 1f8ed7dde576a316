import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import waves
from .errors import MeasureError
from .loop import conditional_gains, phase_margin
from .sweep import band_exit
from .transient import crossings, ripple_pp, sample, settle_time, windows, worst

INPUTS = tuple(f"v(vin{k})" for k in range(8))
FLAGS = tuple(f"v(flag{k})" for k in range(8))
ADDRESS = ("v(win0)", "v(win1)", "v(win2)", "v(valid)", "v(multi)")
LOGIC_THRESHOLD = 0.6      # V, half of the 1.2 V logic supply
SAMPLE_LEAD = 10e-9        # scan sample point ahead of the ready fall
RIPPLE_WINDOW = 100e-9
SETTLE_TOLERANCE = 4e-3
EDGE_SEARCH = 20e-9        # allowed distance of an input edge from its nominal time
HANDOVER_DELAYS = ((300e-9, "300n"), (1e-6, "1u"))
HANDOVER_BANDS = ((4e-3, "4mv"), (8e-3, "8mv"))
ADDRESS_READ = 2e-9        # address read this long after valid rises and before it falls
TIE_SPREAD = 1e-3          # inputs this close to the lowest count as tied
LOGIC_MARGIN = 0.3         # of the logic supply: a level nearer the middle is unknown


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasureError(f"{self.prog}: {message}")


# OPTION VALUES

def seconds(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"'{text}' is not a finite number")
    return value


def positive(text):
    value = seconds(text)
    if value <= 0:
        raise argparse.ArgumentTypeError(f"'{text}' must be positive")
    return value


def time_list(text):
    values = [seconds(item) for item in text.split(",")]
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise argparse.ArgumentTypeError(f"times '{text}' must increase")
    return values


def segment_list(text):
    segments = []
    for item in text.split(","):
        parts = item.split(":")
        if len(parts) != 2:
            raise argparse.ArgumentTypeError(f"segment '{item}' is not AFTER:END")
        after, end = (seconds(part) for part in parts)
        if end <= after:
            raise argparse.ArgumentTypeError(f"segment '{item}' ends before it starts")
        segments.append((after, end))
    return segments


def row_count(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError("row count must be at least 1")
    return value


def row_list(text):
    rows = [row_count(item) for item in text.split(",")]
    if any(later <= earlier for earlier, later in zip(rows, rows[1:])):
        raise argparse.ArgumentTypeError(f"rows '{text}' must increase")
    return rows


def volts(text):
    return seconds(text)


def mode_list(text):
    modes = text.split(",")
    unknown = [item for item in modes if item not in ("min", "max")]
    if unknown:
        raise argparse.ArgumentTypeError(f"mode(s) {', '.join(map(repr, unknown))} are neither min nor max")
    return modes


def channel(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a channel number") from None
    if not 0 <= value < len(INPUTS):
        raise argparse.ArgumentTypeError(f"channel {value} is not between 0 and {len(INPUTS) - 1}")
    return value


def channel_list(text):
    return [channel(item) for item in text.split(",")]


def winner_list(text):
    winners = {}
    for item in text.split(","):
        name, colon, number = item.partition(":")
        if not colon or not re.fullmatch(r"[a-z]+", name):
            raise argparse.ArgumentTypeError(f"winner '{item}' is not NAME:CHANNEL with a lower-case NAME")
        if name in winners:
            raise argparse.ArgumentTypeError(f"winner name '{name}' is given twice")
        winners[name] = channel(number)
    if len(set(winners.values())) < len(winners):
        raise argparse.ArgumentTypeError(f"winners '{text}' name one channel twice")
    return winners


# WAVEFORM FILES

def signoff_folder():
    name = os.environ.get("SIGNOFF_DIR", "")
    if not name:
        raise MeasureError("SIGNOFF_DIR is not set")
    folder = Path(name)
    if not folder.is_dir():
        raise MeasureError(f"SIGNOFF_DIR {folder} is not a folder")
    return folder


def load(path, names):
    # ngspice keeps the case written in the wrdata command, so names match without case.
    data = waves.read(path)
    by_name = {}
    for key in data:
        if key.lower() in by_name:
            raise MeasureError(f"{path}: columns '{by_name[key.lower()]}' and '{key}' differ only in case")
        by_name[key.lower()] = key

    scale = next(iter(data)).lower()
    if scale != names[0]:
        raise MeasureError(f"{path}: first column is '{scale}', expected '{names[0]}'")
    missing = [name for name in names if name not in by_name]
    if missing:
        raise MeasureError(f"{path}: missing column(s) {', '.join(missing)}")

    picked = {name: data[by_name[name]] for name in names}
    for name, values in picked.items():
        if np.iscomplexobj(values):
            raise MeasureError(f"{path}: column '{name}' is complex, a real vector is expected")
    return picked


def single(name, names):
    return lambda folder, options: load(folder / name, names)


def _natural(path):
    # loop_0.8.data sorts before loop_1.3.data and loop_2 before loop_10
    parts = re.split(r"(\d+(?:\.\d+)?)", path.name)
    return [float(part) if index % 2 else part for index, part in enumerate(parts)]


def loop_files(folder, options):
    paths = [folder / "loop.data"] if (folder / "loop.data").is_file() else []
    paths += sorted(folder.glob("loop_*.data"), key=_natural)
    if not paths:
        raise MeasureError(f"{folder}: no loop.data or loop_*.data")
    return [(path.name, load(path, ("frequency", "tmag", "tphase"))) for path in paths]


def step_file(folder, options):
    channels = sorted(set(_step_inputs(options)))
    return load(folder / "step.data", ("time", *(INPUTS[k] for k in channels), "v(out)"))


# BENCHES

def _selected_input(data, at, pick):
    """The input that pick (min or max) selects at time at."""
    return pick(sample(data["time"], data[name], at) for name in INPUTS)


def _lowest_input(data, at):
    return _selected_input(data, at, min)


def _numbered(name, values, unit):
    return [(f"{name}_{number}_{unit}", value) for number, value in enumerate(values, 1)]


def _row_errors(data, expected_rows):
    t, out = data["time"], data["v(out)"]
    rows = windows(t, data["v(ready)"], LOGIC_THRESHOLD)
    if not rows:
        raise MeasureError(f"ready never rises above {LOGIC_THRESHOLD} V")
    if expected_rows is not None and len(rows) != expected_rows:
        raise MeasureError(f"found {len(rows)} ready intervals, expected {expected_rows}")

    errors, ripples = [], []
    for number, (rise, fall) in enumerate(rows, 1):
        at = fall - SAMPLE_LEAD
        if at - RIPPLE_WINDOW < rise:
            raise MeasureError(
                f"ready interval {number} ({rise * 1e9:.3f} to {fall * 1e9:.3f} ns) is too short "
                f"for the sample point and the ripple window before it")
        errors.append(sample(t, out, at) - _lowest_input(data, at))
        ripples.append(ripple_pp(t, out, at, RIPPLE_WINDOW))
    return errors, ripples


def scan_file(folder, options):
    names = ("time", "v(ready)", "v(out)", *INPUTS)
    if options.address:
        names += ("v(en)", *ADDRESS, *FLAGS)
    return load(folder / "scan.data", names)


def scan(data, options):
    errors, ripples = _row_errors(data, options.rows)
    figures = [
        ("err_abs_max_mv", 1e3 * max(abs(error) for error in errors)),
        ("err_worst_mv", 1e3 * worst(errors)),
        ("ripple_mv", 1e3 * max(ripples)),
        ("rows", len(errors)),
    ]
    if options.address:
        if options.rows is None:
            raise MeasureError("--address needs --rows")
        figures += [(f"address_{name}", value) for name, value in _address_figures(data, options.rows, [])]
    return figures


def recovery(data, options):
    errors, ripples = _row_errors(data, options.rows)
    missing = [row for row in options.judged if row > len(errors)]
    if missing:
        raise MeasureError(f"judged row(s) {', '.join(map(str, missing))} beyond the {len(errors)} rows found")
    judged = [errors[row - 1] for row in options.judged]
    return [
        ("err_abs_max_mv", 1e3 * max(abs(error) for error in judged)),
        ("err_worst_mv", 1e3 * worst(judged)),
        ("ripple_mv", 1e3 * max(ripples[row - 1] for row in options.judged)),
        *_numbered("err", [1e3 * error for error in errors], "mv"),
    ]


def follow_range(data, options):
    level, error = data["v-sweep"], data["v(out)"] - data["v(vin3)"]
    return [
        ("follow_low_v", band_exit(level, error, options.start, options.limit, "down")),
        ("follow_high_v", band_exit(level, error, options.start, options.limit, "up")),
    ]


def accuracy(data, options):
    t, out = data["time"], data["v(out)"]
    errors = [sample(t, out, at) - _lowest_input(data, at) for at in options.at]
    return [
        ("err_abs_max_mv", 1e3 * max(abs(error) for error in errors)),
        ("err_worst_mv", 1e3 * worst(errors)),
        *_numbered("err", [1e3 * error for error in errors], "mv"),
    ]


def _edges(t, movers, edges, window):
    # movers holds the (name, trace) of the input that moves at each edge.
    starts = []
    for number, (nominal, (name, moving)) in enumerate(zip(edges, movers), 1):
        before = sample(t, moving, nominal - EDGE_SEARCH)
        after = sample(t, moving, nominal + EDGE_SEARCH)
        if abs(after - before) <= 2 * SETTLE_TOLERANCE:
            raise MeasureError(
                f"edge {number} at {nominal * 1e9:.3f} ns: {name} moves only "
                f"{1e3 * (after - before):.3f} mV")

        direction = "rise" if after > before else "fall"
        found = crossings(t, moving, (before + after) / 2, direction)
        found = found[np.abs(found - nominal) <= EDGE_SEARCH]
        if len(found) == 0:
            raise MeasureError(
                f"edge {number}: no {direction} of {name} within {EDGE_SEARCH * 1e9:g} ns "
                f"of {nominal * 1e9:.3f} ns")

        # The final value is taken at the window end, so that end must come before the
        # next edge moves the input again.
        start = found[0]
        end = start + window
        if number < len(edges) and end > edges[number]:
            raise MeasureError(
                f"edge {number}: settle window ends at {end * 1e9:.3f} ns, "
                f"after the next edge at {edges[number] * 1e9:.3f} ns")
        starts.append((start, direction))
    return starts


def _check_winners(winners, channels, what):
    unnamed = sorted(set(channels) - set(winners.values()))
    if unnamed:
        raise MeasureError(
            f"channel(s) {', '.join(map(str, unnamed))} of the {what} have no name in --winners")
    absent = [f"{name} (channel {number})" for name, number in winners.items() if number not in channels]
    if absent:
        raise MeasureError(f"--winners names {', '.join(absent)}, which none of the {what} has")


def _step_inputs(options):
    inputs = options.inputs or [3] * len(options.edges)
    if len(inputs) != len(options.edges):
        raise MeasureError(f"--inputs gives {len(inputs)} channels for {len(options.edges)} edges")
    if options.winners is not None:
        _check_winners(options.winners, inputs, "edges")
    return inputs


def step(data, options):
    t, out = data["time"], data["v(out)"]
    inputs = _step_inputs(options)
    movers = [(INPUTS[number], data[INPUTS[number]]) for number in inputs]
    settles = [1e9 * settle_time(t, out, start, start + options.settle_window, SETTLE_TOLERANCE)
               for start, _ in _edges(t, movers, options.edges, options.settle_window)]

    figures = [("settle_ns", max(settles))]
    for name, number in (options.winners or {}).items():
        own = [settle for settle, moved in zip(settles, inputs) if moved == number]
        figures.append((f"settle_{name}_ns", max(own)))
    return figures + _numbered("settle", settles, "ns")


def _still_moving(t, out, end, hold):
    """What OUT does in the hold time before end, if it moves by more than half the settling band."""
    drift = ripple_pp(t, out, end, hold)
    if drift > SETTLE_TOLERANCE / 2:
        return f"OUT still moves {1e3 * drift:.3f} mV in the {hold * 1e9:g} ns before {end * 1e9:.3f} ns"
    return None


def change(data, options):
    t, moving, out = data["time"], data["v(vin3)"], data["v(out)"]
    if options.hold >= options.settle_window:
        raise MeasureError("--hold must be shorter than --settle-window")

    # Every edge is judged before the run fails, so that the message names each edge that missed.
    settled_edges, problems = [], []
    movers = [("v(vin3)", moving)] * len(options.edges)
    for number, (start, direction) in enumerate(_edges(t, movers, options.edges, options.settle_window), 1):
        end = start + options.settle_window

        # OUT must be steady before the next edge, or the value at the window end is
        # not its final value and the settle time would be read too short.
        unsettled = _still_moving(t, out, end, options.hold)
        if unsettled:
            problems.append(f"edge {number}: {unsettled}, so it does not reach its final value")
            continue

        # A winner that does not hand over leaves OUT where it was, which settles in no time.
        expected = options.out_move if direction == "rise" else -options.out_move
        moved = sample(t, out, end) - sample(t, out, start - EDGE_SEARCH)
        if abs(moved - expected) > options.out_move / 2:
            problems.append(f"edge {number}: OUT moves {1e3 * moved:.3f} mV, expected {1e3 * expected:.3f} mV")
            continue

        settled_edges.append((number, 1e9 * settle_time(t, out, start, end, SETTLE_TOLERANCE)))

    if problems:
        settled = [f"edge {number} settles in {settle:.1f} ns" for number, settle in settled_edges]
        raise MeasureError("; ".join(problems + settled))
    settles = [settle for _, settle in settled_edges]
    return [("settle_ns", max(settles)), *_numbered("settle", settles, "ns")]


def _enable_starts(t, enable, segments):
    """The first rise of en in each AFTER:END segment, checked to leave room for the ripple window."""
    rises = crossings(t, enable, LOGIC_THRESHOLD, "rise")
    starts = []
    for number, (after, end) in enumerate(segments, 1):
        found = rises[(rises >= after) & (rises < end)]
        if len(found) == 0:
            raise MeasureError(
                f"segment {number}: en does not rise through {LOGIC_THRESHOLD} V "
                f"between {after * 1e9:.3f} and {end * 1e9:.3f} ns")
        if end - RIPPLE_WINDOW < found[0]:
            raise MeasureError(f"segment {number}: ripple window reaches back before the en rise")
        starts.append(found[0])
    return starts


def wake(data, options):
    t, enable, out = data["time"], data["v(en)"], data["v(out)"]
    if (options.end is None) == (options.segments is None):
        raise MeasureError("wake needs exactly one of --end and --segments")
    segments = options.segments or [(t[0], options.end)]

    settles, ripples = [], []
    for start, (_, end) in zip(_enable_starts(t, enable, segments), segments):
        settles.append(1e9 * settle_time(t, out, start, end, SETTLE_TOLERANCE))
        ripples.append(1e3 * ripple_pp(t, out, end, RIPPLE_WINDOW))

    figures = [("settle_ns", max(settles)), ("ripple_mv", max(ripples))]
    if options.segments is not None:
        figures += _numbered("settle", settles, "ns") + _numbered("ripple", ripples, "mv")
    return figures


def mode(data, options):
    """Wake-up and error of rows in either mode: OUT against the lowest input (min) or the highest (max)."""
    t, enable, out = data["time"], data["v(en)"], data["v(out)"]
    if len(options.modes) != len(options.segments):
        raise MeasureError(f"--modes gives {len(options.modes)} modes for {len(options.segments)} segments")

    settles, errors, ripples = [], [], []
    for start, (_, end), kind in zip(_enable_starts(t, enable, options.segments), options.segments, options.modes):
        selected = _selected_input(data, end, min if kind == "min" else max)
        errors.append(1e3 * (sample(t, out, end) - selected))
        settles.append(1e9 * settle_time(t, out, start, end, SETTLE_TOLERANCE))
        ripples.append(1e3 * ripple_pp(t, out, end, RIPPLE_WINDOW))

    figures = [("settle_ns", max(settles)), ("err_abs_max_mv", max(abs(error) for error in errors)),
               ("ripple_mv", max(ripples))]
    for kind in ("min", "max"):
        own = [settle for settle, moved in zip(settles, options.modes) if moved == kind]
        if own:
            figures.append((f"{kind}_settle_ns", max(own)))
    return figures + _numbered("settle", settles, "ns") + _numbered("err", errors, "mv")


def _loop_winner(name):
    match = re.fullmatch(r"loop_(\d+)_.+\.data", name)
    return int(match.group(1)) if match else None


def loop(files, options):
    names = [name for name, _ in files]
    datasets = [data for _, data in files]
    margins = [phase_margin(data["frequency"], data["tmag"], data["tphase"]) for data in datasets]
    conditional = [conditional_gains(data["frequency"], data["tmag"], data["tphase"]) for data in datasets]
    figures = [("pm_deg", min(margin.pm_deg for margin in margins)),
               ("cond_crossings", max(len(gains) for gains in conditional))]

    # Gain where the phase passes -180 below crossover: printed only where such a crossing exists,
    # so that a row on it fails once a loop has none and the row no longer fits the loop.
    found = [gain for gains in conditional for gain in gains]
    if found:
        figures.append(("cond_gain_min_db", min(found)))

    # PER WINNER
    if options.winners is not None:
        channels = [_loop_winner(name) for name in names]
        unnamed = [name for name, number in zip(names, channels) if number is None]
        if unnamed:
            raise MeasureError(f"{', '.join(unnamed)}: --winners needs files named loop_CHANNEL_LEVEL.data")
        _check_winners(options.winners, channels, "loop files")
        for label, number in options.winners.items():
            own = [index for index, moved in enumerate(channels) if moved == number]
            figures.append((f"pm_{label}_deg", min(margins[index].pm_deg for index in own)))
            gains = [gain for index in own for gain in conditional[index]]
            if gains:
                figures.append((f"cond_gain_{label}_db", min(gains)))

    for number, (margin, gains) in enumerate(zip(margins, conditional), 1):
        figures += [
            (f"pm_{number}_deg", margin.pm_deg),
            (f"fu_{number}_mhz", margin.f_unity / 1e6),
            (f"crossings_{number}", margin.count),
            (f"cond_crossings_{number}", len(gains)),
        ]
        if gains:
            figures.append((f"cond_gain_{number}_db", min(gains)))
    return figures


def handover(data, options):
    t, out = data["time"], data["v(out)"]
    levels = np.array([data[name] for name in INPUTS])
    lowest = levels.min(axis=0)
    if options.window < HANDOVER_DELAYS[-1][0] + EDGE_SEARCH:
        raise MeasureError(f"--window must reach past {HANDOVER_DELAYS[-1][0] * 1e9:g} ns after the edge")
    if options.hold >= options.window - HANDOVER_DELAYS[-1][0]:
        raise MeasureError(f"--hold must be shorter than --window less {HANDOVER_DELAYS[-1][0] * 1e9:g} ns")

    def winner(at):
        return int(np.argmin([sample(t, level, at) for level in levels]))

    # EDGES
    # An edge is a move of the lowest input that hands OUT to another channel.
    movers = [("the lowest input", lowest)] * len(options.edges)
    starts = _edges(t, movers, options.edges, options.window)
    takers = [winner(nominal + EDGE_SEARCH) for nominal in options.edges]
    for number, (nominal, new) in enumerate(zip(options.edges, takers), 1):
        old = winner(nominal - EDGE_SEARCH)
        if old == new:
            raise MeasureError(
                f"edge {number} at {nominal * 1e9:.3f} ns: v(vin{old}) stays the lowest input, "
                f"so no other channel takes over")

    # Every edge is judged before the run fails, so that the message names each edge that missed.
    results, problems = [], []
    for number, ((start, _), nominal, new) in enumerate(zip(starts, options.edges, takers), 1):
        end = start + options.window
        named = (f"edge {number} at {nominal * 1e9:.3f} ns "
                 f"(v(vin{new}) the lowest at {sample(t, lowest, end):.3f} V)")

        # The new minimum must hold still, or the errors below are read against a moving target.
        moved = ripple_pp(t, lowest, end, end - nominal - EDGE_SEARCH)
        if moved > SETTLE_TOLERANCE / 2:
            problems.append(f"{named}: the lowest input moves {1e3 * moved:.3f} mV inside the window")
            continue

        # OUT at the window end is the final value only if it has stopped moving.
        unsettled = _still_moving(t, out, end, options.hold)
        if unsettled:
            problems.append(f"{named}: {unsettled}, so the handover does not finish within its window")
            continue

        # A channel that never takes over leaves OUT nearer the next input than the lowest.
        final = sample(t, out, end) - sample(t, lowest, end)
        ranked = sorted(sample(t, level, end) for level in levels)
        gap = ranked[1] - ranked[0]
        if abs(final) > gap / 2:
            problems.append(
                f"{named}: OUT ends {1e3 * final:.3f} mV from the lowest input, more than half the "
                f"{1e3 * gap:.3f} mV to the next, so the handover does not finish within its window")
            continue

        errors = [1e3 * abs(sample(t, out, start + delay) - sample(t, lowest, start + delay))
                  for delay, _ in HANDOVER_DELAYS]
        settles = [1e9 * settle_time(t, out, start, end, band) for band, _ in HANDOVER_BANDS]
        results.append((number, errors + settles))

    if problems:
        done = [f"edge {number} settles to 4 mV in {values[len(HANDOVER_DELAYS)]:.1f} ns" for number, values in results]
        raise MeasureError("; ".join(problems + done))

    names = [f"err_{label}" for _, label in HANDOVER_DELAYS] + [f"settle_{label}" for _, label in HANDOVER_BANDS]
    units = ["mv"] * len(HANDOVER_DELAYS) + ["ns"] * len(HANDOVER_BANDS)
    columns = list(zip(*(values for _, values in results)))
    figures = [(f"{name}_{unit}", max(column)) for name, unit, column in zip(names, units, columns)]
    for name, unit, column in zip(names, units, columns):
        figures += _numbered(name, column, unit)
    return figures


def _logic_level(t, trace, at, supply):
    value = sample(t, trace, at)
    if value <= LOGIC_MARGIN * supply:
        return 0
    if value >= (1 - LOGIC_MARGIN) * supply:
        return 1
    return None


def _address_at(data, at, supply):
    t = data["time"]
    bits = [_logic_level(t, data[name], at, supply) for name in ADDRESS]
    if None in bits:
        return None
    win = bits[0] + 2 * bits[1] + 4 * bits[2]
    return win, bits[4]


def _first_wrong_read(data, reads, supply, winner):
    """The first read that is not the winner without multi, or not multi for a flat row (winner None)."""
    expected = "multi" if winner is None else f"win {winner} without multi"
    for when in reads:
        found = _address_at(data, when, supply)
        right = found is not None and (found[1] == 1 if winner is None else found == (winner, 0))
        if not right:
            seen = "an unknown level" if found is None else f"win {found[0]}, multi {found[1]}"
            return f"{when * 1e9:.1f} ns: {seen}, expected {expected}"
    return None


def _address_figures(data, expected_rows, flat_rows):
    t, out = data["time"], data["v(out)"]
    supply = float(np.max(data["v(en)"]))
    rows = windows(t, data["v(en)"], LOGIC_THRESHOLD)
    if len(rows) != expected_rows:
        raise MeasureError(f"found {len(rows)} en intervals, expected {expected_rows}")
    missing = [row for row in flat_rows if row > len(rows)]
    if missing:
        raise MeasureError(f"flat row(s) {', '.join(map(str, missing))} beyond the {len(rows)} rows found")
    valid = windows(t, data["v(valid)"], LOGIC_THRESHOLD)

    errors, times, after_out, settles, flat_flags, scan_flags = 0, [], [], [], [], []
    for number, (rise, fall) in enumerate(rows, 1):
        at = fall - SAMPLE_LEAD
        levels = [sample(t, data[name], at) for name in INPUTS]
        tied = [k for k, level in enumerate(levels) if level - min(levels) <= TIE_SPREAD]
        flat = number in flat_rows
        if flat != (len(tied) == len(INPUTS)):
            raise MeasureError(f"row {number}: {len(tied)} inputs tied at the lowest, which does not fit "
                               f"its {'flat' if flat else 'scan'} row")
        flags = sum(sample(t, data[name], at) > LOGIC_THRESHOLD for name in FLAGS)
        (flat_flags if flat else scan_flags).append(flags)
        settle = settle_time(t, out, rise, at, SETTLE_TOLERANCE)
        settles.append(1e9 * settle)

        # A row whose valid never rises counts as an error and as the whole en interval.
        own = [(start, end) for start, end in valid if rise <= start < fall]
        if not own:
            print(f"measure.post: row {number}: valid never rises while en is high", file=sys.stderr)
            errors += 1
            times.append(1e9 * (fall - rise))
            continue
        times.append(1e9 * (own[0][0] - rise))
        after_out.append(1e9 * (own[0][0] - rise - settle))

        # The address is read at both ends of every valid interval of the row.
        reads = [when for start, end in own for when in (start + ADDRESS_READ, min(end, fall) - ADDRESS_READ)]
        wrong = _first_wrong_read(data, reads, supply, None if flat else tied[0])
        if wrong:
            print(f"measure.post: row {number} at {wrong}", file=sys.stderr)
            errors += 1

    figures = [("errors", errors), ("time_ns", max(times)), ("out_settle_ns", max(settles))]
    if after_out:
        figures += [("after_out_min_ns", min(after_out)), ("after_out_max_ns", max(after_out))]
    if scan_flags:
        figures.append(("scan_flags_max", max(scan_flags)))
    if flat_flags:
        figures.append(("flat_flags_min", min(flat_flags)))
    return figures + _numbered("time", times, "ns") + _numbered("out_settle", settles, "ns")


def address(data, options):
    return _address_figures(data, options.rows, options.flat)


BENCHES = {
    "scan": (scan_file, scan, [
        ("--rows", dict(type=row_count, help="expected number of ready intervals, and of en intervals with --address")),
        ("--address", dict(action="store_true", help="also judge the winner address of every en interval")),
    ]),
    "accuracy": (single("accuracy.data", ("time", "v(out)", *INPUTS)), accuracy, [
        ("--at", dict(type=time_list, required=True, help="sample times in s, comma separated")),
    ]),
    "step": (step_file, step, [
        ("--edges", dict(type=time_list, required=True, help="nominal edge times in s")),
        ("--settle-window", dict(type=positive, required=True, help="s from each edge to its final value")),
        ("--inputs", dict(type=channel_list, help="channel that moves at each edge, 3 at every edge if left out")),
        ("--winners", dict(type=winner_list, help="NAME:CHANNEL pairs, each with its own worst settle_NAME_ns")),
    ]),
    "change": (single("change.data", ("time", "v(vin3)", "v(out)")), change, [
        ("--edges", dict(type=time_list, required=True, help="nominal edge times of v(vin3) in s")),
        ("--settle-window", dict(type=positive, required=True, help="s from each edge to its final value")),
        ("--hold", dict(type=positive, required=True, help="s before the window end in which OUT must be steady")),
        ("--out-move", dict(type=positive, required=True, help="expected size of the OUT step in V")),
    ]),
    "wake": (single("wake.data", ("time", "v(en)", "v(out)")), wake, [
        ("--end", dict(type=seconds, help="time of the final value in s")),
        ("--segments", dict(type=segment_list, help="AFTER:END pairs in s, comma separated")),
    ]),
    "mode": (single("mode.data", ("time", "v(en)", "v(out)", *INPUTS)), mode, [
        ("--segments", dict(type=segment_list, required=True, help="AFTER:END pairs in s, one for each row")),
        ("--modes", dict(type=mode_list, required=True, help="min or max for each segment, comma separated")),
    ]),
    "loop": (loop_files, loop, [
        ("--winners", dict(type=winner_list, help="NAME:CHANNEL pairs that group loop_CHANNEL_LEVEL.data files")),
    ]),
    "handover": (single("handover.data", ("time", "v(out)", *INPUTS)), handover, [
        ("--edges", dict(type=time_list, required=True, help="nominal times in s where the lowest input changes channel")),
        ("--window", dict(type=positive, required=True, help="s from each edge to its final value")),
        ("--hold", dict(type=positive, required=True, help="s before the window end in which OUT must be steady")),
    ]),
    "recovery": (single("recovery.data", ("time", "v(ready)", "v(out)", *INPUTS)), recovery, [
        ("--rows", dict(type=row_count, required=True, help="expected number of ready intervals")),
        ("--judged", dict(type=row_list, required=True, help="rows, counted from 1, that must end in range")),
    ]),
    "address": (single("address.data", ("time", "v(en)", "v(out)", *ADDRESS, *INPUTS, *FLAGS)), address, [
        ("--rows", dict(type=row_count, required=True, help="expected number of en intervals")),
        ("--flat", dict(type=row_list, default=[], help="rows, counted from 1, in which all eight inputs are equal")),
    ]),
    "range": (single("range.data", ("v-sweep", "v(out)", "v(vin3)")), follow_range, [
        ("--start", dict(type=volts, required=True, help="level in V inside the range where the walk begins")),
        ("--limit", dict(type=positive, required=True, help="largest |OUT - lowest input| in V that counts as following")),
    ]),
}


def arguments(argv):
    parser = Parser(prog="measure.post")
    benches = parser.add_subparsers(dest="bench", required=True)
    for name, (_, _, options) in BENCHES.items():
        bench = benches.add_parser(name)
        for flag, settings in options:
            bench.add_argument(flag, **settings)
    return parser.parse_args(argv)


def number(value):
    if isinstance(value, int):
        return str(value)
    if not math.isfinite(value):
        raise MeasureError(f"figure is {value}")
    return np.format_float_positional(value + 0.0, precision=6, unique=False, fractional=False, trim="-")


def main(argv=None):
    try:
        options = arguments(argv)
        read, measure, _ = BENCHES[options.bench]
        figures = measure(read(signoff_folder(), options), options)
        lines = [f"{name} = {number(value)}" for name, value in figures]
    except MeasureError as error:
        print(f"measure.post: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
