import math
import os
import re
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import waves
from .errors import MeasureError
from .post import number
from .transient import crossings, ripple_pp, sample

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "bench" / "model"
CELLS = ("core", "shunt", "bias", "pd_pre", "level_up", "vddd_sense", "core_max", "shunt_max", "bias_max", "ib_gate")
CHANNELS = 8
MINIMUM, MAXIMUM = 0, 1          # the model's mode parameter

# OFFSET, POLE AND SLEW
LEVELS = (0.8, 1.3, 1.8)         # V, the operating points of blocks.sp, in its order
STEP_EDGES = (50e-9, 450e-9)     # rising and falling 1 V step of channel 3 in blocks.sp
STEP_END = 850e-9
MAX_LEVELS = (1.2, 1.5, 1.8)     # V, the same for blocks_max.sp
MAX_STEP_EDGES = (50e-9, 300e-9) # 0.6 V steps, each settled within 150 ns at tt and at slow
MAX_STEP_END = 550e-9
STEP_LEAD = 5e-9                 # levels before and after a step are read this far ahead of the next edge
MIN_STEP = 0.5                   # V that OUT must move on a step

# ROW SCAN
RUNNER_UP = 0.05                 # V from the winning input, above it in the minimum mode and below in the maximum mode
SPACING = 0.05                   # V between the other inputs, beyond the runner-up
ROW_TIME = 700e-9                # a channel that lost the row before takes hundreds of ns to win while awake
ROW_EDGE = 2e-9
SAMPLE_LEAD = 10e-9              # sample point ahead of the row end
STEADY_WINDOW = 100e-9
STEADY_LIMIT = 2e-3              # V peak to peak of OUT over the window before the sample point

# Lowest channel, its level in V and the runner-up channel. Every channel is the lowest once, and
# the levels cover the range on both sides of the three fitted points.
ROWS = (
    (3, 0.80, 6),
    (6, 1.80, 1),
    (0, 1.10, 3),
    (5, 1.50, 0),
    (1, 0.95, 4),
    (7, 1.65, 2),
    (2, 1.30, 5),
    (4, 1.20, 7),
)

# The same in the maximum mode: highest channel, its level and the runner-up channel. Each row
# settles within 0.2 mV in 470 ns at tt and at slow. Time steps of up to 5 ns instead of 1 ns halve
# the run and move settled OUT by less than 3 uV at both corners.
MAX_ROW_TIME = 500e-9
MAX_SCAN_STEP = 5e-9
MAX_ROWS = (
    (5, 1.20, 2),
    (2, 1.80, 7),
    (7, 1.40, 5),
    (0, 1.65, 3),
    (3, 1.25, 6),
    (6, 1.50, 1),
    (1, 1.35, 4),
    (4, 1.70, 0),
)


# MODES
class Mode(NamedTuple):
    number: int                  # the model's mode parameter
    name: str
    prefix: str                  # of the model's parameters and of the figures
    folder: str                  # of the runs, under SIGNOFF_DIR
    blocks: str                  # decks in bench/model
    scan: str
    levels: tuple
    edges: tuple
    end: float
    rows: tuple
    row_time: float
    max_step: float              # of the row scans


MODES = (
    Mode(MINIMUM, "minimum-mode", "", "", "blocks.sp", "scan.sp",
         LEVELS, STEP_EDGES, STEP_END, ROWS, ROW_TIME, 1e-9),
    Mode(MAXIMUM, "maximum-mode", "max_", "maximum", "blocks_max.sp", "scan_max.sp",
         MAX_LEVELS, MAX_STEP_EDGES, MAX_STEP_END, MAX_ROWS, MAX_ROW_TIME, MAX_SCAN_STEP),
)

# ngspice goes on after these, with a result that means nothing.
SPICE_FAULT = re.compile(
    r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|warning from checkvalid|"
    r"is not available|no such vector|unable to open|unknown (model|subckt)|transient op finished",
    re.IGNORECASE)


# ROWS

def row_levels(rows, mode=MINIMUM):
    """The eight input levels of each row: the runner-up 50 mV beyond the winner, the rest 50 mV apart
    beyond it, above in the minimum mode and below in the maximum mode."""
    if mode not in (MINIMUM, MAXIMUM):
        raise MeasureError(f"mode {mode!r} is neither {MINIMUM} (minimum) nor {MAXIMUM} (maximum)")
    direction = 1 if mode == MINIMUM else -1
    table = []
    for row, (winner, level, runner_up) in enumerate(rows, 1):
        if winner == runner_up or not (0 <= winner < CHANNELS and 0 <= runner_up < CHANNELS):
            raise MeasureError(f"row {row}: channels {winner} and {runner_up} are not two of 0 to {CHANNELS - 1}")
        values = [None] * CHANNELS
        values[winner] = level
        values[runner_up] = level + direction * RUNNER_UP
        others = [channel for channel in range(CHANNELS) if values[channel] is None]
        for rank, channel in enumerate(others, 1):
            values[channel] = level + direction * RUNNER_UP + direction * rank * SPACING
        table.append(values)
    return table


def _pwl(points):
    pairs = [f"{t * 1e9:.9g}n {v:.9g}" for t, v in points]
    lines = [" ".join(pairs[start:start + 8]) for start in range(0, len(pairs), 8)]
    return "\n+ ".join(lines)


def sources(table, row_time, max_step=1e-9):
    """PWL sources src0 to src7 that hold each row for row_time, and a .tran that spans the rows."""
    if not table:
        raise MeasureError("no rows")
    if row_time <= 10 * ROW_EDGE:
        raise MeasureError(f"rows of {row_time * 1e9:g} ns are too short")
    if not 0 < max_step <= STEADY_WINDOW / 10:
        raise MeasureError(f"a time step of up to {max_step * 1e9:g} ns: the {STEADY_WINDOW * 1e9:g} ns window "
                           "before each sample point needs ten steps or more")
    lines = []
    for channel in range(CHANNELS):
        points = [(0.0, table[0][channel])]
        for row in range(1, len(table)):
            start = row * row_time
            points += [(start, table[row - 1][channel]), (start + ROW_EDGE, table[row][channel])]
        lines.append(f"vsrc{channel} src{channel} 0 pwl(\n+ {_pwl(points)})")
    lines.append(f".tran 0.5n {len(table) * row_time * 1e9:.9g}n 0 {max_step * 1e9:.9g}n")
    return "\n".join(lines) + "\n"


def row_samples(t, out, row_time, count):
    """OUT at the sample point of each row, and its peak-to-peak over the window before it."""
    samples = []
    for row in range(count):
        at = (row + 1) * row_time - SAMPLE_LEAD
        samples.append((sample(t, out, at), ripple_pp(t, out, at, STEADY_WINDOW)))
    return samples


def settled(samples, what):
    """The sampled values, once every row is steady."""
    moving = [f"row {row}: {1e3 * drift:.3f} mV" for row, (_, drift) in enumerate(samples, 1) if drift > STEADY_LIMIT]
    if moving:
        raise MeasureError(f"{what} OUT still moves more than {1e3 * STEADY_LIMIT:g} mV peak to peak in the "
                           f"{STEADY_WINDOW * 1e9:g} ns before the sample point: {'; '.join(moving)}")
    return np.array([value for value, _ in samples])


# BLOCK FIGURES

def pole_tau(frequency, magnitude):
    """Time constant of the single pole with the -3 dB point of |OUT/VIN|, taken from the first point."""
    f = np.asarray(frequency, dtype=float)
    m = np.asarray(magnitude, dtype=float)
    if f.ndim != 1 or f.shape != m.shape or len(f) < 2:
        raise MeasureError("frequency and magnitude must be 1-D of one length, at least 2 points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(m))) or np.any(f <= 0) or np.any(m <= 0):
        raise MeasureError("frequency and magnitude must be finite and positive")
    if np.any(np.diff(f) <= 0):
        raise MeasureError("frequency does not increase")

    level = 20 * np.log10(m / m[0])
    target = -10 * math.log10(2)
    below = np.flatnonzero(level < target)
    if len(below) == 0:
        raise MeasureError(f"|OUT/VIN| stays within 3 dB of its value at {f[0]:g} Hz up to {f[-1]:g} Hz")
    high = below[0]
    low = high - 1
    fraction = (target - level[low]) / (level[high] - level[low])
    corner = 10 ** (math.log10(f[low]) + fraction * (math.log10(f[high]) - math.log10(f[low])))
    return 1 / (2 * math.pi * corner)


def slew(t, v, start, end, direction):
    """Slope in V/s of v between 20 % and 80 % of its move from start to end, negative for a fall."""
    if direction not in ("rise", "fall"):
        raise MeasureError(f"direction must be 'rise' or 'fall', got {direction!r}")
    before = sample(t, v, start)
    after = sample(t, v, end)
    move = after - before
    if abs(move) < MIN_STEP or (move > 0) != (direction == "rise"):
        raise MeasureError(f"OUT moves {1e3 * move:.1f} mV from {start * 1e9:g} to {end * 1e9:g} ns, "
                           f"not a {direction} of {MIN_STEP:g} V or more")

    times = []
    for share in (0.2, 0.8):
        found = crossings(t, v, before + share * move, direction)
        found = found[(found > start) & (found < end)]
        if len(found) == 0:
            raise MeasureError(f"OUT does not {direction} through {100 * share:g} % of its step")
        times.append(found[0])
    if times[1] <= times[0]:
        raise MeasureError("the 80 % point of the step comes before its 20 % point")
    return 0.6 * move / (times[1] - times[0])


def log_values(text, names):
    """The values that a deck echoed as 'name = number', each exactly once."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise MeasureError(f"'{match[1]}' is printed twice")
        try:
            value = float(match[2])
        except ValueError:
            raise MeasureError(f"'{match[1]}' is '{match[2]}', not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"'{match[1]}' is {value}")
        found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"not printed: {', '.join(missing)}")
    return [found[name] for name in names]


# FIT

def fit(offsets, taus, resistances, rise, fall, prefix=""):
    """Model parameters in SI units from the block figures, their names led by prefix ("max_" in the maximum mode)."""
    if len(offsets) != len(LEVELS) or len(taus) != len(LEVELS) or len(resistances) != len(LEVELS):
        raise MeasureError(f"offset, pole and Ro are needed at each of {len(LEVELS)} levels")
    if not (rise > 0 and fall < 0):
        raise MeasureError(f"rise {rise:g} V/s must be positive and fall {fall:g} V/s negative")
    parameters = {
        "offset_low": offsets[0],
        "offset_mid": offsets[1],
        "offset_high": offsets[2],
        "rise": rise,
        "fall": -fall,
        "tau": max(taus),             # the slowest of the three levels
        "ro": max(resistances),
    }
    return {prefix + name: value for name, value in parameters.items()}


def model_card(parameters):
    text = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    return f".model witmin_fit witmin {text}\n"


def figures(parameters, prefix=""):
    offsets = [parameters[prefix + name] for name in ("offset_low", "offset_mid", "offset_high")]
    values = [
        ("offset_low_mv", 1e3 * offsets[0]),
        ("offset_mid_mv", 1e3 * offsets[1]),
        ("offset_high_mv", 1e3 * offsets[2]),
        ("offset_abs_max_mv", 1e3 * max(abs(offset) for offset in offsets)),
        ("rise_v_per_us", 1e-6 * parameters[prefix + "rise"]),
        ("fall_v_per_us", 1e-6 * parameters[prefix + "fall"]),
        ("tau_ns", 1e9 * parameters[prefix + "tau"]),
        ("ro_ohm", parameters[prefix + "ro"]),
    ]
    return [(prefix + name, value) for name, value in values]


def agreement(model, transistors):
    """Largest |model - transistors| over the rows, and each row's difference."""
    model = np.asarray(model, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    if model.shape != transistors.shape or model.size == 0:
        raise MeasureError(f"{model.size} model rows against {transistors.size} transistor rows")
    differences = model - transistors
    return float(np.max(np.abs(differences))), differences


# SIMULATION

def deck(name, folder, header, netlist=None):
    """A deck of bench/model written into folder, with its paths filled in."""
    text = (DECKS / name).read_text()
    paths = {"ROOT": ROOT, "SIGNOFF_HEADER": header, "SIGNOFF_DIR": folder}
    if netlist is not None:
        paths["SIGNOFF_NETLIST"] = netlist
    for key, path in paths.items():
        text = re.sub(rf"\${key}\b", lambda _: str(Path(path).resolve()), text)
    if unfilled := re.findall(r"\$(ROOT|SIGNOFF_\w+)\b", text):
        raise MeasureError(f"{name}: no path for ${unfilled[0]}")
    path = Path(folder) / name
    path.write_text(text)
    return path


def simulate(path, temperature, settings=None):
    """Run ngspice on a deck in its folder, with settings added to the environment. Returns the log,
    once the run is known to be sound."""
    log = path.with_suffix(".log")
    environment = dict(os.environ, ROOT=str(ROOT), **(settings or {}))
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, env=environment,
                              stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    faults = [line.strip() for line in text.splitlines() if SPICE_FAULT.search(line)]
    if done.returncode != 0 or faults:
        detail = faults[0] if faults else f"exit code {done.returncode}"
        raise MeasureError(f"{path.name}: ngspice failed: {detail}; see {log}")

    # The header sets the corner's temperature, and every analysis must have run at it.
    used = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)}
    if not used:
        raise MeasureError(f"{path.name}: ngspice ran no analysis; see {log}")
    if any(abs(value - temperature) > 0.01 for value in used):
        raise MeasureError(f"{path.name}: analyses at {sorted(used)} C, the corner is at {temperature:g} C")
    return text


def check_inputs(header, netlist, process, temperature):
    """The header loads the corner's transistor models, and the netlist holds every block as transistors."""
    text = header.read_text()
    if not re.search(rf"(?m)^\.lib\s+\S*cornerMOShv\.lib\s+mos_{re.escape(process)}\b", text):
        raise MeasureError(f"{header}: no sg13_hv models of process {process}")
    temps = re.findall(r"(?m)^\.temp\s+(\S+)", text)
    if len(temps) != 1 or abs(float(temps[0]) - temperature) > 0.01:
        raise MeasureError(f"{header}: .temp {temps} is not the corner's {temperature:g} C")

    text = netlist.read_text()
    missing = [cell for cell in CELLS if not re.search(rf"(?im)^\.subckt\s+{cell}\s", text)]
    if missing:
        raise MeasureError(f"{netlist}: no subcircuit {', '.join(missing)}")
    if not re.search(r"(?im)^x\S*\s.*\bsg13_hv_nmos\b", text):
        raise MeasureError(f"{netlist}: no sg13_hv transistors")


def block_parameters(mode, folder, text):
    """Model parameters of one mode from the log of its blocks deck and the files that the deck wrote into folder."""
    count = len(mode.levels)
    offsets = log_values(text, [f"offset_{n}" for n in range(count)])
    resistances = log_values(text, [f"ro_{n}" for n in range(count)])
    taus = []
    for n in range(count):
        data = waves.read(folder / f"pole_{n}")
        taus.append(pole_tau(data["frequency"], data["mag(v(out))"]))
    data = waves.read(folder / "slew.data")
    t, out = data["time"], data["v(out)"]
    rise = slew(t, out, mode.edges[0] - STEP_LEAD, mode.edges[1] - STEP_LEAD, "rise")
    fall = slew(t, out, mode.edges[1] - STEP_LEAD, mode.end, "fall")
    return fit(offsets, taus, resistances, rise, fall, mode.prefix)


def compare(mode, folder, header, netlist, temperature, parameters):
    """The model with the fitted parameters and the transistors on the mode's row scan: the largest
    difference of settled OUT and each row's."""
    (folder / "rows.sp").write_text(sources(row_levels(mode.rows, mode.number), mode.row_time, mode.max_step))
    (folder / "model_card.sp").write_text(model_card({"mode": mode.number, **parameters}))
    simulate(deck(mode.scan, folder, header, netlist), temperature)
    simulate(deck("scan_model.sp", folder, header), temperature)
    results = {}
    for name, what in (("scan.data", "transistor"), ("scan_model.data", "model")):
        data = waves.read(folder / name)
        samples = row_samples(data["time"], data["v(out)"], mode.row_time, len(mode.rows))
        results[what] = settled(samples, f"{mode.name} {what}")
    return agreement(results["model"], results["transistor"])


def _environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def run():
    folder = Path(_environment("SIGNOFF_DIR"))
    header = Path(_environment("SIGNOFF_HEADER"))
    netlist = Path(_environment("SIGNOFF_NETLIST"))
    process = _environment("SIGNOFF_PROCESS")
    try:
        temperature = float(_environment("SIGNOFF_TEMP"))
    except ValueError:
        raise MeasureError(f"SIGNOFF_TEMP is '{os.environ['SIGNOFF_TEMP']}'") from None
    for path in (folder, header, netlist):
        if not path.exists():
            raise MeasureError(f"{path} does not exist")
    check_inputs(header, netlist, process, temperature)

    printed = []
    for mode in MODES:
        where = folder / mode.folder
        where.mkdir(exist_ok=True)
        text = simulate(deck(mode.blocks, where, header, netlist), temperature)
        parameters = block_parameters(mode, where, text)
        largest, differences = compare(mode, where, header, netlist, temperature, parameters)
        printed += [
            (f"{mode.prefix}diff_mv", 1e3 * largest),
            *[(f"{mode.prefix}diff_{row}_mv", 1e3 * value) for row, value in enumerate(differences, 1)],
            *figures(parameters, mode.prefix),
        ]
    return printed


def main():
    try:
        lines = [f"{name} = {number(value)}" for name, value in run()]
    except (MeasureError, OSError) as error:
        print(f"measure.model: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
