# Simulation time and CI's budget

A clean clone took 39 min 49 s in CI on 8 cores: 24.5 minutes of rows and 13.5 of faults. The address bench ran the eight scan rows and three flat rows at every corner, its three corners ran alone at the end of the rows, and the flag fault reran that bench at every corner.

## Cause

Three things made the time: one long bench at the end of the rows, a fault aimed at that long bench, and operating points that started from nothing at every input level, which at slow fell back on gmin stepping or failed.

## Fix

- The scan bench, which already runs the eight rows, reads their addresses (`measure.post scan --address`). The address bench keeps the three flat rows, so it lasts 2750 ns of simulated time instead of about 10 us.
- The flag fault (tests/faults/flag_clear_on_pdb.patch) fails the row flag_levels of the flags bench, which reads every FLAG at three operating points.
- Every simulation uses KLU (`klu` in `[spice] options`). The accuracy, mismatch and flags benches take their levels from DC sweeps of a common level (bench/include/levels.sp), each point starting from the one before.

## Run times at slow

Single benches at slow, `signoff sim signoff/witmin.toml BENCH --corner slow -j 1`, seven at once on the 8 cores, at commit e5c698b, with both arrays in every bench. A bench with rows at two reference currents runs three times.

| bench | s | bench | s |
|---|---|---|---|
| scan | 333 | loop (3 runs) | 248 |
| recovery | 288 | accuracy (3 runs) | 172 |
| step | 197 | pdcurrent | 94 |
| mode | 186 | maxstep | 94 |
| change | 178 | loopg (3 runs) | 82 |
| address | 152 | ro | 66 |
| wake | 151 | maxloop | 59 |

The longest bench, scan, is first in signoff/witmin.toml. The wake bench with its largest time step at 2 ns instead of 1 ns took 134 s with one other run beside it, and gave the same wake-up to 0.06 ns; with seven beside it the 1 ns bench took 151 s, so the gain is at most about a tenth, and the benches keep 1 ns.

## CI on a clean clone

CI runs once, at the end of a change, so the address and flag changes and the maximum mode were timed together; the last CI record before them is the 39 min 49 s above. `.ci/run` on a clean clone of commit 5c275c0, with ../shared beside it, an empty HOME and nothing else running on the 8 cores, took 1338 s (22 min 18 s) and ended in SIGNOFF OPEN for both configurations, winner_change and the core's LVS being the open items of signoff/pending. Of that, the rows of signoff/witmin.toml, the logic flow among them, took 958 s and its five faults 263 s; the installs, pytest, the drawn core with its extraction and signoff/core.toml took the other 117 s.
