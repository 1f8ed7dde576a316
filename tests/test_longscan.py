import csv
import os
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, longscan

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "witmin.osdi"
MV = 1e-3

PRINTED = """diff_mv = 0.18
offset_low_mv = 4.0
offset_mid_mv = 2.0
offset_high_mv = -3.0
offset_abs_max_mv = 4.0
rise_v_per_us = 25
fall_v_per_us = 16
tau_ns = 26
ro_ohm = 0.4
"""


# ROWS

def test_random_rows_keep_their_order_and_repeat():
    for row in range(200):
        lowest, level, values = longscan.random_row(7, row)
        ordered = sorted(values)
        assert 0.8 <= level <= 1.8
        assert values[lowest] == level == ordered[0]
        assert ordered[1] == pytest.approx(level + 50 * MV, abs=1e-12)
        assert ordered[2] >= ordered[1] + 5 * MV - 1e-12
        assert ordered[-1] <= level + 50 * MV + 0.4 + 1e-12
        assert longscan.random_row(7, row) == (lowest, level, values)
    assert longscan.random_row(7, 3) != longscan.random_row(8, 3)
    channels = {longscan.random_row(7, row)[0] for row in range(200)}
    assert channels == set(range(8))


@pytest.mark.parametrize("out, error, selected", [
    (1.004, 4.0, 1),
    (0.997, -3.0, 1),
    (1.026, 26.0, 0),
    (1.049, 49.0, 0),
])
def test_record_error_and_selection(out, error, selected):
    entry = longscan.record(5, 1, 2, 1.0, out)
    assert entry["err_mv"] == pytest.approx(error)
    assert entry["runner_up_v"] == pytest.approx(1.05)
    assert entry["selected"] == selected


# PARAMETERS

def test_bench_parameters():
    parameters = longscan.bench_parameters(PRINTED)
    assert parameters == pytest.approx({"offset_low": 4e-3, "offset_mid": 2e-3, "offset_high": -3e-3,
                                        "rise": 25e6, "fall": 16e6, "tau": 26e-9, "ro": 0.4})


def test_bench_parameters_leave_the_maximum_mode():
    printed = PRINTED + "max_diff_mv = 1.1\nmax_offset_low_mv = 3.8\nmax_rise_v_per_us = 16\nmax_tau_ns = 16\nmax_ro_ohm = 0.67\n"
    assert longscan.bench_parameters(printed) == longscan.bench_parameters(PRINTED)


@pytest.mark.parametrize("change, message", [
    (("tau_ns = 26\n", ""), "no tau_ns"),
    (("ro_ohm = 0.4", "ro_ohm = abc"), "not a number"),
    (("ro_ohm = 0.4", "ro_ohm = nan"), "nan"),
    (("fall_v_per_us = 16", "fall_v_per_us = -16"), "fall must be positive"),
])
def test_bench_parameters_reject(change, message):
    with pytest.raises(MeasureError, match=message):
        longscan.bench_parameters(PRINTED.replace(*change))


def test_header_temperature():
    assert longscan.header_temperature(".lib x mos_tt\n.temp -20\n") == -20
    with pytest.raises(MeasureError, match="0 times"):
        longscan.header_temperature(".lib x mos_tt\n")


# SUMMARY

@pytest.mark.parametrize("outs", [[1.004, 0.990, 1.002], [0.990, 1.004, 1.002]])
def test_summary_orders_worst_by_magnitude(outs):
    records = [longscan.record(row, 1, 0, 1.0, out) for row, out in enumerate(outs)]
    result = longscan.summary(records)
    errors = np.array(outs) * 1e3 - 1e3
    assert result["count"] == 3
    assert result["mean_mv"] == pytest.approx(errors.mean())
    assert result["sigma_mv"] == pytest.approx(errors.std(ddof=1))
    assert [entry["err_mv"] for entry in result["worst"]] == pytest.approx([-10.0, 4.0, 2.0])
    assert result["wrong"] == []


def test_summary_lists_wrong_selections():
    records = [longscan.record(0, 1, 0, 1.0, 1.002), longscan.record(1, 1, 3, 1.2, 1.24)]
    result = longscan.summary(records)
    assert [entry["row"] for entry in result["wrong"]] == [1]
    text = longscan.document(result, longscan.bench_parameters(PRINTED), [(1, 3e-3)],
                             {"commit": "abc1234", "seed": 1, "rows": "build/longscan/rows.csv",
                              "bench_command": "signoff sim", "command": "python3 -m measure.longscan"})
    assert "OUT settled nearer the runner-up" in text
    assert "| 1 | 3 | 1.2000 | 1.2500 | 1.2400 | 40.000 |" in text
    assert "| 1 | 3.000 |" in text
    assert "commit abc1234" in text


def test_summary_needs_rows():
    with pytest.raises(MeasureError, match="no rows"):
        longscan.summary([])


# WHOLE RUN

def fake_bench(folder):
    run = folder / "spec" / "model" / "tt"
    run.mkdir(parents=True)
    (run / "command.log").write_text(PRINTED)
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    (run / "header.spice").write_text(f".lib {models}/cornerCAP.lib cap_typ\n.temp 27\n.param vdd=3.3\n")
    (folder / "spice").mkdir()
    (folder / "spice" / ".spiceinit").write_text(f"set num_threads=1\nset numdgt=10\nosdi {OSDI}\n")


def test_scan_of_the_model(tmp_path):
    fake_bench(tmp_path / "bench")
    doc = tmp_path / "longscan.md"
    arguments = ["--bench", str(tmp_path / "bench"), "--out", str(tmp_path / "out"), "--rows", "40", "--seed", "3",
                 "--doc", str(doc)]
    assert longscan.main(arguments) == 0

    with open(tmp_path / "out" / "rows.csv", newline="") as stream:
        rows = list(csv.DictReader(stream))
    assert list(rows[0]) == list(longscan.HEADER)
    assert len(rows) == 40
    offsets = np.polyfit([0.8, 1.3, 1.8], [4.0, 2.0, -3.0], 2)
    for entry in rows:
        level = float(entry["level_v"])
        assert entry["seed"] == "3" and entry["selected"] == "1"
        assert float(entry["err_mv"]) == pytest.approx(np.polyval(offsets, level), abs=0.01)
        assert int(entry["lowest_channel"]) == longscan.random_row(3, int(entry["row"]))[0]
    text = doc.read_text()
    assert "| 40 | 3 |" in text
    assert "In every row OUT settled nearer the lowest input" in text


def test_scan_needs_the_bench_run(tmp_path):
    assert longscan.main(["--bench", str(tmp_path / "none"), "--out", str(tmp_path / "out"), "--rows", "5"]) == 1
