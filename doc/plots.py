#!/usr/bin/env python3
import csv
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import MeasureError, waves  # noqa: E402
from measure.headroom import subcircuit  # noqa: E402

FIGURES = ROOT / "build" / "fig"
IMAGES = ROOT / "doc" / "img"
LONGSCAN = ROOT / "build" / "longscan" / "rows.csv"
CORNERS = ("tt", "slow", "fast")
LEVELS = ("0.8", "1.3", "1.8")
COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
STYLES = {"0.8": ":", "1.3": "-", "1.8": "--"}
LIMIT_BYTES = 80_000

# Step edges of bench/step.sp and the settling window of its post, in s. Channel 5 repeats
# the edges of channel 3 after the power-down.
STEP_EDGES = (1000e-9, 1600e-9, 2800e-9, 3400e-9)
STEP_INNER_DELAY = 4200e-9
STEP_LABELS = ("0.8 to 1.2 V", "1.2 to 0.8 V", "1.4 to 1.8 V", "1.8 to 1.4 V")
SETTLE_WINDOW = 590e-9

# Step edges of bench/maxstep.sp, in s, and the rows of bench/mode.sp as (start, mode, winner).
MAX_STEP_EDGES = (1000e-9, 1600e-9, 2800e-9, 3400e-9)
MAX_STEP_LABELS = ("1.2 to 1.6 V", "1.6 to 1.2 V", "1.4 to 1.8 V", "1.8 to 1.4 V")
MODE_ROWS = ((100e-9, "minimum", 2), (1300e-9, "maximum", 5), (2500e-9, "maximum", 2), (3700e-9, "minimum", 5))


class PlotError(Exception):
    pass


# RUNS

def commit():
    path = FIGURES / "commit"
    if not path.is_file():
        raise PlotError(f"{path} is missing: the runs come from make plots, which records the commit")
    return path.read_text().strip()


def run_folder(bench, corner):
    folder = FIGURES / bench / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"no {corner} run of {bench} in {folder}; run make plots")
    return folder


def read(bench, corner, name):
    try:
        return waves.read(run_folder(bench, corner) / name)
    except MeasureError as error:
        raise PlotError(str(error)) from None


def view(bench, corner):
    # The schematic core is built from gm_in and rgc_cell, the extracted one from kit devices.
    try:
        core = subcircuit((run_folder(bench, corner) / "cells.spice").read_text(), "core")
    except MeasureError as error:
        raise PlotError(f"{bench} {corner}: {error}") from None
    return "schematic core" if any(device.model == "gm_in" for device in core) else "extracted core"


def note(figure, view_text, *runs):
    """Grey line naming the generator, the view and each run as (bench, corners)."""
    listed = ", ".join(f"{bench} at {corners}" for bench, corners in runs)
    text = (f"doc/plots.py, {view_text}, make plots at {commit()}: "
            f"signoff sim signoff/witmin.toml BENCH --out build/fig/BENCH, {listed}")
    if len(text) > 140:
        text = text.replace(": signoff sim", ":\nsignoff sim")
    figure.text(0.005, 0.005, text, fontsize=5.5, color="grey")


def save(figure, name):
    path = IMAGES / name
    figure.savefig(path, dpi=100)
    plt.close(figure)

    # A palette of 64 colours keeps a line plot well under the size limit.
    image = Image.open(path).convert("RGB").quantize(colors=64, method=Image.Quantize.MEDIANCUT)
    image.save(path, optimize=True)
    size = path.stat().st_size
    if size > LIMIT_BYTES:
        raise PlotError(f"{path} is {size} bytes, over {LIMIT_BYTES}")
    print(f"plots: wrote {path.relative_to(ROOT)} ({size // 1000} kB)")


def figure(rows=1, columns=1, **options):
    return plt.subplots(rows, columns, figsize=(6.4, 3.6), **options)


# CURVES

def loop():
    fig, (magnitude, phase) = figure(2, 1, sharex=True)
    for corner in CORNERS:
        for level in LEVELS:
            data = read("loop", corner, f"loop_3_{level}.data")
            label = f"{corner}, {level} V" if level == "1.3" else None
            magnitude.semilogx(data["frequency"], 20 * np.log10(data["tmag"]), color=COLOURS[corner],
                               linestyle=STYLES[level], linewidth=0.9, label=label)
            phase.semilogx(data["frequency"], data["tphase"], color=COLOURS[corner], linestyle=STYLES[level],
                           linewidth=0.9)
    magnitude.axhline(0, color="grey", linewidth=0.6)
    phase.axhline(-180, color="grey", linewidth=0.6)
    magnitude.set_ylabel("|T| (dB)", fontsize=8)
    phase.set_ylabel("phase (deg)", fontsize=8)
    phase.set_xlabel("frequency (Hz), lowest input 0.8 V dotted, 1.3 V solid, 1.8 V dashed", fontsize=8)
    magnitude.set_title("Loop gain broken at YS, 2 pF on OUT, channel 3 the lowest", fontsize=9)
    magnitude.legend(fontsize=7, loc="lower left")
    for axis in (magnitude, phase):
        axis.grid(alpha=0.3, which="both")
        axis.tick_params(labelsize=7)
    note(fig, view("loop", "tt"), ("loop", "tt,slow,fast"))
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(fig, "loop.png")


def step_traces(axis, t, out, edge, style, label, colour):
    """OUT minus its value at the end of the settling window, around one edge."""
    final = np.interp(edge + SETTLE_WINDOW, t, out)
    window = (t >= edge - 20e-9) & (t <= edge + 250e-9)
    axis.plot((t[window] - edge) * 1e9, (out[window] - final) * 1e3, color=colour, linestyle=style,
              linewidth=0.9, label=label)


def finish_steps(fig, axes, labels, title, bench, image):
    for axis, label in zip(axes, labels):
        axis.axhspan(-4, 4, color="grey", alpha=0.15, linewidth=0)
        axis.set_ylim(-20, 20)
        axis.set_title(label, fontsize=8)
        axis.set_xlabel("ns after the edge", fontsize=7)
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("OUT - final (mV)", fontsize=8)
    axes[0].legend(fontsize=7, loc="lower right")
    fig.suptitle(title, fontsize=9)
    note(fig, view(bench, "tt"), (bench, "tt,slow,fast"))
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(fig, image)


def step():
    fig, axes = figure(1, 4, sharey=True)
    for corner in CORNERS:
        data = read("step", corner, "step.data")
        for axis, outer in zip(axes, STEP_EDGES):
            step_traces(axis, data["time"], data["v(out)"], outer, "-", corner, COLOURS[corner])
            step_traces(axis, data["time"], data["v(out)"], outer + STEP_INNER_DELAY, "--", None, COLOURS[corner])
    finish_steps(fig, axes, STEP_LABELS,
                 "0.4 V steps of the lowest input into 2 pF, channel 3 solid, channel 5 dashed, 4 mV band shaded",
                 "step", "step.png")


def rows_against_time(bench, name):
    """OUT at every corner and en at tt against time, for the benches that run rows."""
    fig, axis = figure()
    for corner in CORNERS:
        data = read(bench, corner, name)
        axis.plot(data["time"] * 1e9, data["v(out)"], color=COLOURS[corner], linewidth=0.9, label=f"OUT, {corner}")
    typical = read(bench, "tt", name)
    axis.plot(typical["time"] * 1e9, typical["v(en)"], color="black", linewidth=0.7, label="en, tt")
    return fig, axis, typical


def finish_rows(fig, axis, bench, title, columns, image):
    axis.set_xlabel("time (ns)", fontsize=8)
    axis.set_ylabel("V", fontsize=8)
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=6.5, loc="lower center", ncol=columns)
    axis.set_ylim(-0.35, 2.3)
    axis.grid(alpha=0.3)
    axis.tick_params(labelsize=7)
    note(fig, view(bench, "tt"), (bench, "tt,slow,fast"))
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(fig, image)


def wake():
    fig, axis, typical = rows_against_time("wake", "wake.data")
    axis.plot(typical["time"] * 1e9, typical["v(ready)"], color="grey", linewidth=0.7, linestyle="--",
              label="ready, tt")
    finish_rows(fig, axis, "wake", "Wake-up: rows at 1.8, 0.8 and 0.8 V, each winner lost the row before", 5,
                "wake.png")


def accuracy():
    fig, axis = figure()
    sweep = read("range", "tt", "range.data")
    level = sweep["v-sweep"]
    inside = (level >= 0.7) & (level <= 1.9)
    axis.plot(level[inside], (sweep["v(out)"] - sweep["v(vin3)"])[inside] * 1e3, color="tab:blue", linewidth=0.9,
              label="channel 3 swept (range bench)")
    points = read("accuracy", "tt", "accuracy_points.data")
    axis.plot(points["level"], points["error_mv"], "o", color="tab:orange", markersize=3,
              label="every channel as the lowest (accuracy bench)")
    axis.axvspan(0.8, 1.8, color="grey", alpha=0.1, linewidth=0)
    finish_levels(fig, axis, "lowest input (V), runner-up 50 mV above", "OUT - lowest input (mV)",
                  "Static error against level, tt", view("accuracy", "tt"),
                  (("accuracy", "tt"), ("range", "tt,slow,fast")), "accuracy.png")


def finish_levels(fig, axis, xlabel, ylabel, title, view_text, runs, image):
    """Labels, legend, grid and run note of a plot of the static error against level."""
    axis.set_xlabel(xlabel, fontsize=8)
    axis.set_ylabel(ylabel, fontsize=8)
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    axis.tick_params(labelsize=7)
    note(fig, view_text, *runs)
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    save(fig, image)


def range_ends():
    fig, axis = figure()
    for corner in CORNERS:
        sweep = read("range", corner, "range.data")
        error = (sweep["v(out)"] - sweep["v(vin3)"]) * 1e3
        axis.plot(sweep["v-sweep"], error, color=COLOURS[corner], linewidth=0.9, label=corner)
    axis.axhspan(-30, 30, color="grey", alpha=0.15, linewidth=0)
    axis.axvspan(0.8, 1.8, color="grey", alpha=0.1, linewidth=0)
    axis.set_ylim(-300, 300)
    axis.set_xlabel("lowest input (V), the others 50 to 350 mV above it", fontsize=8)
    axis.set_ylabel("OUT - lowest input (mV)", fontsize=8)
    axis.set_title("Outside the input range: 30 mV band shaded", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    axis.tick_params(labelsize=7)
    note(fig, view("range", "tt"), ("range", "tt,slow,fast"))
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(fig, "range.png")


def mismatch():
    folder = FIGURES / "mismatch" / "spec" / "mismatch"
    samples = sorted(folder.glob("tt_sample_*"))
    if len(samples) != 30:
        raise PlotError(f"{folder}: {len(samples)} samples, expected 30; run make plots")
    figures = {"err_mv": [], "err_mid_mv": [], "err_low_mv": []}
    for sample in samples:
        text = (sample / "run.log").read_text()
        for name, values in figures.items():
            found = re.findall(rf"^{name} = (-?[\d.]+(?:e[-+]?\d+)?)$", text, re.MULTILINE)
            if len(found) != 1:
                raise PlotError(f"{sample}/run.log: {len(found)} lines of {name}")
            values.append(float(found[0]))

    fig, axis = figure()
    bins = np.arange(-20, 21, 2)
    for (name, values), label in zip(figures.items(), ("1.8 V", "1.3 V", "0.8 V")):
        axis.hist(values, bins=bins, histtype="step", linewidth=1.2,
                  label=f"{label}: sigma {np.std(values, ddof=1):.2f} mV")
    axis.set_xlabel("OUT - lowest input (mV), runner-up 50 mV above", fontsize=8)
    axis.set_ylabel("seeds", fontsize=8)
    axis.set_title("Mismatch, 30 seeds at tt", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    axis.tick_params(labelsize=7)
    note(fig, view("mismatch", "tt_sample_1"), ("mismatch", "tt with --samples 30"))
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(fig, "mismatch.png")


def output_resistance():
    fig, axis = figure()
    for corner in CORNERS:
        data = read("roconv", corner, "roconv.data")
        axis.loglog(data["frequency"], data["z_regulated"], color=COLOURS[corner], linewidth=0.9,
                    label=f"regulated, {corner}")
        axis.loglog(data["frequency"], data["z_conventional"], color=COLOURS[corner], linewidth=0.9,
                    linestyle="--", label=f"conventional, {corner}")
    macro = read("ro", "tt", "ro_1.3.data")
    axis.loglog(macro["frequency"], macro["zout"], color="black", linewidth=0.9, linestyle=":",
                label="macro, tt, 1.3 V")
    axis.set_xlabel("frequency (Hz)", fontsize=8)
    axis.set_ylabel("|Zout| (Ohm)", fontsize=8)
    axis.set_title("Output impedance: one channel beside a conventional FVF, 2 pF on OUT", fontsize=9)
    axis.legend(fontsize=6.5, ncol=2, loc="upper left")
    axis.grid(alpha=0.3, which="both")
    axis.tick_params(labelsize=7)
    note(fig, "channels schematic, macro extracted", ("roconv", "tt,slow,fast"), ("ro", "tt,slow,fast"))
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    save(fig, "ro.png")


def max_step():
    fig, axes = figure(1, 4, sharey=True)
    for corner in CORNERS:
        data = read("maxstep", corner, "step.data")
        for axis, edge in zip(axes, MAX_STEP_EDGES):
            step_traces(axis, data["time"], data["v(out)"], edge, "-", corner, COLOURS[corner])
    finish_steps(fig, axes, MAX_STEP_LABELS,
                 "Maximum mode: 0.4 V steps of the highest input into 2 pF, channel 3, 4 mV band shaded",
                 "maxstep", "max_step.png")


def mode_wake():
    fig, axis, _ = rows_against_time("mode", "mode.data")
    for start, mode, winner in MODE_ROWS:
        axis.text(start * 1e9 + 20, 2.15, f"{mode}, channel {winner}", fontsize=6.5)
    finish_rows(fig, axis, "mode", "Mode change: rows in the minimum, maximum, maximum and minimum mode", 4,
                "mode.png")


def max_accuracy():
    fig, axis = figure()
    for corner in CORNERS:
        sweep = read("maxrange", corner, "range.data")
        level = sweep["v-sweep"]
        inside = (level >= 0.9) & (level <= 2.1)
        axis.plot(level[inside], (sweep["v(out)"] - sweep["v(vin3)"])[inside] * 1e3, color=COLOURS[corner],
                  linewidth=0.9, label=f"channel 3 swept, {corner} (maxrange bench)")
    points = read("accuracy", "tt", "max_accuracy_points.data")
    axis.plot(points["level"], points["error_mv"], "o", color="black", markersize=3,
              label="every channel as the highest, tt (accuracy bench)")
    axis.axvspan(1.2, 1.8, color="grey", alpha=0.1, linewidth=0)
    axis.axhspan(-30, 30, color="grey", alpha=0.08, linewidth=0)
    axis.set_ylim(-60, 60)
    finish_levels(fig, axis, "highest input (V), runner-up 50 mV below", "OUT - highest input (mV)",
                  "Maximum mode: static error against level", view("maxrange", "tt"),
                  (("accuracy", "tt"), ("maxrange", "tt,slow,fast")), "max_accuracy.png")


def long_scan():
    if not LONGSCAN.is_file():
        print(f"plots: {LONGSCAN.relative_to(ROOT)} is missing, so the long-scan histogram is not drawn")
        return
    with open(LONGSCAN, newline="") as handle:
        reader = csv.DictReader(handle)
        expected = ["row", "seed", "lowest_channel", "level_v", "runner_up_v", "out_v", "err_mv", "selected"]
        if reader.fieldnames != expected:
            raise PlotError(f"{LONGSCAN}: header {reader.fieldnames}, expected {expected}")
        try:
            errors = [float(row["err_mv"]) for row in reader]
        except (TypeError, ValueError):
            raise PlotError(f"{LONGSCAN}: an err_mv value is not a number") from None
    if not errors:
        raise PlotError(f"{LONGSCAN}: no rows")

    fig, axis = figure()
    axis.hist(errors, bins=40, color="tab:blue")
    axis.set_xlabel("OUT - lowest input (mV)", fontsize=8)
    axis.set_ylabel("rows", fontsize=8)
    axis.set_title(f"Long row scan, {len(errors)} rows", fontsize=9)
    axis.grid(alpha=0.3)
    axis.tick_params(labelsize=7)
    fig.text(0.005, 0.005, f"doc/plots.py, model fitted at tt on the extracted core, {LONGSCAN.relative_to(ROOT)} of make longscan (run named in doc/longscan.md)",
             fontsize=5.5, color="grey")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(fig, "longscan.png")


CURVES = (loop, step, wake, accuracy, range_ends, mismatch, output_resistance, long_scan, max_step, mode_wake,
          max_accuracy)


def main(names):
    """Draws every curve, or only those named on the command line."""
    known = {draw.__name__: draw for draw in CURVES}
    unknown = [name for name in names if name not in known]
    if unknown:
        print(f"plots: no curve {', '.join(unknown)}; known: {', '.join(known)}", file=sys.stderr)
        return 2
    IMAGES.mkdir(parents=True, exist_ok=True)
    try:
        for draw in [known[name] for name in names] or CURVES:
            draw()
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
