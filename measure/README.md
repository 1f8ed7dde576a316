# Waveform measurements

The ngspice testbenches write their waveforms with `wrdata`, and `measure.post` turns those files into sign-off figures. Every bench writes its files into the folder named by `SIGNOFF_DIR`, and the post step is run from the repository root as

```
SIGNOFF_DIR=build/signoff python3 -m measure.post BENCH [options]
```

Figures go to stdout, one `name = number` line each, in plain decimal notation. Any problem (a missing file or column, an unreadable line, an event that was not found, a window outside the data) is reported on stderr with exit code 1, and nothing is printed on stdout. A failed measurement never yields a figure.

## Writing the data

The deck must set both options before `wrdata`:

```
set wr_singlescale
set wr_vecnames
wrdata scan.data v(ready) v(out) v(vin0) v(vin1) ...
```

With them ngspice writes one header line of vector names and one row per time point, with the scale (`time` or `frequency`) as the first column. Without `wr_singlescale` the scale is repeated in front of every vector, and the reader rejects the file. Column names are matched without regard to case, because ngspice keeps the case typed in the `wrdata` command.

A complex vector is written as two adjacent columns under the same name (real part, then imaginary part). `measure.waves.read` returns such a vector as one complex array, but every bench expects real vectors, so the loop-gain deck should write `mag()` and a phase in degrees. Note that `ph()` and `cph()` return radians unless `set units=degrees` is given.

## Benches

| Bench | File and columns | Options | Figures |
| --- | --- | --- | --- |
| `scan` | `scan.data`: time, v(ready), v(out), v(vin0) to v(vin7), and with `--address` the columns of the address post | `--rows N`, `--address` | `err_abs_max_mv`, `err_worst_mv`, `ripple_mv`, `rows`, and with `--address` those of the address post as `address_errors`, `address_time_ns` and so on |
| `accuracy` | `accuracy.data`: time, v(out), v(vin0) to v(vin7) | `--at T1,T2,...` | `err_abs_max_mv`, `err_worst_mv`, `err_N_mv` |
| `step` | `step.data`: time, v(vinK) of each stepping channel, v(out) | `--edges T1,T2,...`, `--settle-window W`, `--inputs K1,K2,...`, `--winners NAME:K,...` | `settle_ns`, `settle_NAME_ns`, `settle_N_ns` |
| `change` | `change.data`: time, v(vin3) (the winner that steps), v(out) | `--edges T1,T2,...`, `--settle-window W`, `--hold H`, `--out-move V` | `settle_ns`, `settle_N_ns` |
| `wake` | `wake.data`: time, v(en), v(out) | `--end T` or `--segments A1:E1,A2:E2,...` | `settle_ns`, `ripple_mv`, and with segments `settle_N_ns`, `ripple_N_mv` |
| `loop` | `loop.data` and/or `loop_*.data`: frequency, tmag, tphase | `--winners NAME:K,...` | `pm_deg`, `cond_gain_min_db`, `pm_NAME_deg`, `cond_gain_NAME_db`, `pm_N_deg`, `fu_N_mhz`, `crossings_N`, `cond_crossings_N`, `cond_gain_N_db` |
| `handover` | `handover.data`: time, v(out), v(vin0) to v(vin7) | `--edges T1,T2,...`, `--window W`, `--hold H` | `err_300n_mv`, `err_1u_mv`, `settle_4mv_ns`, `settle_8mv_ns`, each also per edge as `err_300n_N_mv` and so on |
| `recovery` | `recovery.data`: time, v(ready), v(out), v(vin0) to v(vin7) | `--rows N`, `--judged R1,R2,...` | `err_abs_max_mv`, `err_worst_mv`, `ripple_mv` over the judged rows, `err_N_mv` for every row |
| `address` | `address.data`: time, v(en), v(out), v(win0) to v(win2), v(valid), v(multi), v(vin0) to v(vin7), v(flag0) to v(flag7) | `--rows N`, `--flat R1,R2,...` | `errors`, `time_ns`, `out_settle_ns`, `after_out_min_ns`, `after_out_max_ns`, `scan_flags_max`, `flat_flags_min`, `time_N_ns`, `out_settle_N_ns` |
| `range` | `range.data`: v-sweep, v(out), v(vin3) | `--start V`, `--limit V` | `follow_low_v`, `follow_high_v` |

Times on the command line are in seconds. Lists must be in increasing order.

The error is always OUT minus the lowest input, so a positive error means OUT sits above the true minimum. A "worst" figure keeps the sign of the entry with the largest magnitude, while `ripple_mv` and `settle_ns` are the largest of their entries and `pm_deg` is the smallest.

### Scan

A row is an interval where v(ready) is above 0.6 V. An interval that is still open at the end of the run is closed at the last time point and counts as a row. The error is sampled 10 ns before ready falls, and the ripple is the peak-to-peak of OUT over the 100 ns before that sample point. Both must lie inside the ready interval, so every interval must be longer than 110 ns. When `--rows` is given, a different number of intervals is an error.

With `--address` the same run is also judged as in the address post, with every row a scan row, and the address figures follow the scan's own with the prefix `address_`. The option needs `--rows`, which then also gives the number of en intervals.

### Step

For each nominal edge, the input levels are taken 20 ns before and 20 ns after it, and the edge is the first crossing of their midpoint within 20 ns of the nominal time. The input must move by more than 8 mV. Settling is counted from that crossing to within 4 mV of the value of OUT at the crossing plus `--settle-window`. That window must end before the next nominal edge, so `--settle-window` should be a few ns shorter than the edge spacing.

Without `--inputs`, channel 3 moves at every edge. With it, the input named for each edge is the one searched, so one run can step several winners in turn. `--winners` gives each of those channels a name, and `settle_NAME_ns` is the largest settle time over that channel's edges. Every channel in `--inputs` must have a name, and every name must have an edge.

### Winner change

The edges are found as for the step. The input moves by 100 mV but OUT only by `--out-move` (50 mV), because the runner-up takes over above the old level and the old winner takes back over below it. For each edge two checks come before the settle time:

- OUT must vary by at most 2 mV peak to peak over the `--hold` window (100 ns) before the window end. Otherwise OUT has not reached its final value, and a settle time read against the value at the window end would be too short.
- OUT must move in the direction of the input, by `--out-move` within half of it, from 20 ns before the edge to the window end. A winner that never hands over leaves OUT where it was, which would read as settled at once.

Either failure, like a missing edge, fails the run. Its message names every edge that missed and gives the settle time of the others.

### Handover

The handover bench keeps the winner change of the change bench but leaves about 3 us after each edge. An edge is found as for the step, on the lowest of the eight inputs, and the channel that is lowest 20 ns after it must differ from the one 20 ns before it. Everything is counted from the crossing of the lowest input's midpoint. For each edge:

- the lowest input must hold within 2 mV from 20 ns after the edge to the window end, so that a range change inside the window is refused
- OUT must vary by at most 2 mV peak to peak over the `--hold` window before the window end
- OUT at the window end must lie closer to the lowest input than half the gap from the lowest to the second-lowest input, otherwise the old winner still holds it

An edge that fails any of these is a handover that did not finish within its window, and the run fails with a message that names every such edge. The figures are |OUT - lowest input| 300 ns and 1 us after the edge, and the settle times to within 4 mV and 8 mV of OUT at the window end. Each unnumbered figure is the largest over the edges.

### Wake-up

The start is the first rise of v(en) through 0.6 V, searched from the beginning of the data (`--end`) or from each segment's first time up to its end (`--segments`). Settling is counted to within 4 mV of OUT at the end time, and the ripple is taken over the last 100 ns before it. That ripple window must begin after the enable rise.

### Loop gain

`tmag` is the linear |T| and `tphase` the phase of T in degrees, where T is the return ratio whose phase is near 0 degrees at low frequency (or near -90, -180 or -270 degrees with integrators). The phase is unwrapped and then moved by whole turns only if its low-frequency end lies outside (-360, 180]. The unity-gain frequency is interpolated in log frequency and log magnitude, and the phase margin is 180 degrees plus the phase there. When |T| crosses unity more than once, the highest crossing is used and `crossings_N` shows the count, which should be 1 for a well-behaved loop. Files are numbered with `loop.data` first and then the `loop_*.data` files in natural order of their names (`loop_0.8` before `loop_1.3`, `loop_2` before `loop_10`, `loop_3_1.8` before `loop_5_0.8`).

With `--winners`, every file must be named `loop_K_LEVEL.data` for a channel K that the option names, and `pm_NAME_deg` and `cond_gain_NAME_db` are the worst over that channel's files. The loop bench writes channel 3 at 0.8, 1.3 and 1.8 V as files 1 to 3 and channel 5 as files 4 to 6.

### Recovery

Rows are found and sampled as in the scan. Only the rows named by `--judged` (counted from 1) enter the three summary figures, because the others hold an input outside the range on purpose.

### Winner address

A row is an interval where v(en) is above 0.6 V, and a different number of intervals than `--rows` is an error. The logic levels are judged against the highest level of v(en), which is the logic supply: a level up to 30 % of it is low, one from 70 % is high, and one in between is unknown. The inputs are sampled 10 ns before en falls, and a row is flat when all eight lie within 1 mV of the lowest. The rows named by `--flat` must be flat and the others must not, or the run fails.

A row counts in `errors` when v(valid) never rises above 0.6 V while en is high, or when a read 2 ns after a rise of valid or 2 ns before it falls (or before en falls) finds an unknown level, an address other than the lowest channel with multi low in a scan row, or multi low in a flat row. stderr names every such row. A row without valid counts the whole en interval as its time.

- `time_ns` is the worst time from the en rise to the first valid rise of a row.
- `out_settle_ns` is the worst time from the en rise until OUT stays within 4 mV of its value at the sample point.
- `after_out_min_ns` and `after_out_max_ns` are the extremes of the valid rise less that settle time, over the rows that have a valid.
- `scan_flags_max` is the most flags above 0.6 V at the sample point in a scan row, and `flat_flags_min` the fewest in a flat row.

### Range

The error OUT - v(vin3) is walked from the sweep point nearest `--start` down and up, and each figure is the level where |error| first exceeds `--limit`, interpolated between the two points around the exit. The start must lie inside the band, and an error that never leaves it is a failure, not a figure at the sweep end.

## Other posts

`python3 -m measure.noise` reads the integrated-noise raw files `noise_LEVEL.raw` that the noise bench writes (ASCII, one point) and prints `noise_NN_uv`, `macro_noise_NN_uv` (the macro's devices alone), `noise_uv` and `ktc_uv` (of 2 pF at `SIGNOFF_TEMP`). A device's total is summed from its own sources, because ngspice lists the input-referred figure as the total of an OSDI device. Any source below zero, or sources that do not add up to `onoise_total`, fail the run. The sources of each level, largest first, go to `noise_generators.csv`.

`python3 -m measure.headroom` reads the operating point `headroom.raw` and the netlist `cells.spice` of the headroom bench. The drawn core names only its ports, so the nets of channel 3 are found from the devices on them (M4 from VIN3, the mirror gate from the PMOS gates, G, S3 and the resistor chains down to the power-down switches, X and the follower drain). It writes `headroom.csv` and prints the headroom of M5, IB, M2, M1 and the follower. With two file arguments it joins such a CSV with the device table of a schematic `headroom_devices` run into a Markdown table.

## Settling time

`settle_time` takes the final value as OUT interpolated at the window end, not as an average. It returns the time from the start to the last moment in the window where OUT is farther than the tolerance from that value, with the exit from the band interpolated between samples. It is 0 only when OUT never leaves the band after the start. A window must hold at least four samples, counting its interpolated end points.

## Flow figures

`python3 -m measure.flow WORK_HOME`, called by `flow/run.sh`, reads the sequencer's OpenROAD-flow-scripts run. `setup_slack_ns` and `hold_slack_ns` are the worst of the slow and fast corners, from the per-corner metrics that `flow/corner_slack.tcl` adds to the finish stage's `6_report.json`. Each must agree within 1 ps with the flow's own worst over all corners, and both are rounded down to 0.1 ps. `violations` is the sum of these counts:

- the detailed router's DRC errors and the nets that break the antenna rule, from `5_2_route.json`, with the DRC errors checked against the count of records in `5_route_drc.rpt`
- the finish stage's setup, hold, slew, capacitance and fanout violations
- the items of `6_filled_drc.lyrdb`, the report of the platform's KLayout DRC deck (the deck of the flow's `make drc`) on `6_filled.gds`, which is the final GDS with the kit's Activ and GatPoly fill added by `flow/run.sh`

The run fails with exit code 1 and prints no figure for a missing file, JSON or XML that does not parse, an absent or non-numeric metric, a DRC report that disagrees with its metric, or a KLayout report without its `<items>` section, with another top cell or without any of the deck's 15 density rules among its categories. A well-formed KLayout report with no item counts 0.


## Model bench

`python3 -m measure.model` is the command of the bench `model`. It runs once a corner, from the repository root, and writes its decks, logs and waveforms into `SIGNOFF_DIR`, those of the maximum mode into its subfolder `maximum`. It first checks that `SIGNOFF_HEADER` loads the corner's sg13_hv models at the corner's temperature and that `SIGNOFF_NETLIST` holds every block of both arrays as transistors. Then it runs three decks of `bench/model` with ngspice in each mode, the minimum mode first:

| Deck | Runs | Gives |
| --- | --- | --- |
| `blocks.sp` | channel 3 the lowest at 0.8, 1.3 and 1.8 V with the runner-up 50 mV above: operating point, AC from its source, AC current into OUT; then 1 V steps between 0.8 and 1.8 V | the minimum mode's parameters |
| `scan.sp` | eight rows of 700 ns with the macro held awake, each channel the lowest once | OUT of the transistors |
| `blocks_max.sp` | the maximum array awake, channel 3 the highest at 1.2, 1.5 and 1.8 V with the runner-up 50 mV below: AC from its source, whose operating point gives the offset, AC current into OUT; then 0.6 V steps between 1.2 and 1.8 V | the maximum mode's parameters |
| `scan_max.sp` | eight rows of 500 ns with the maximum array held awake, each channel the highest once at 1.2 to 1.8 V, time steps of up to 5 ns | OUT of the transistors |
| `scan_model.sp` | the rows of the mode on `model/witmin.va`, with `mode` and the fitted parameters in its card | OUT of the model |

| Parameter | Figure | Taken as |
| --- | --- | --- |
| `offset_low`, `offset_mid`, `offset_high` | `offset_low_mv`, `offset_mid_mv`, `offset_high_mv` | OUT minus the lowest input at 0.8, 1.3 and 1.8 V |
| `rise`, `fall` | `rise_v_per_us`, `fall_v_per_us` | slope of OUT between 20 % and 80 % of the 1 V step |
| `tau` | `tau_ns` | 1/(2 pi f) at the -3 dB point of OUT over the winning source, interpolated in log frequency, slowest of the three levels |
| `ro` | `ro_ohm` | \|Zout\| at 100 kHz, largest of the three levels |
| `max_offset_low`, `max_offset_mid`, `max_offset_high` | `max_offset_low_mv`, `max_offset_mid_mv`, `max_offset_high_mv` | OUT minus the highest input at 1.2, 1.5 and 1.8 V |
| `max_rise`, `max_fall` | `max_rise_v_per_us`, `max_fall_v_per_us` | slope of OUT between 20 % and 80 % of the 0.6 V step |
| `max_tau`, `max_ro` | `max_tau_ns`, `max_ro_ohm` | as `tau` and `ro`, in the maximum mode |

Both scans of a mode are sampled 10 ns before each row ends. OUT must then vary by at most 2 mV peak to peak over the 100 ns before the sample point, in both runs, or the bench fails. `diff_mv` is the largest |model - transistors| over the rows, `diff_N_mv` the signed difference of row N, and `offset_abs_max_mv` the largest fitted offset magnitude. The maximum mode prints the same figures with the prefix `max_` (`max_diff_mv`, `max_diff_N_mv`, `max_offset_abs_max_mv` and so on) after those of the minimum mode. Any ngspice error, analysis at another temperature, missing or repeated value fails the bench with exit code 1 and no figures.

## Long row scan

`make longscan` runs the model bench at typical on the extracted core, then `python3 -m measure.longscan`, which reads the parameters from the figures that run printed (its `command.log`) and runs the model alone over 10,000 seeded random rows of 400 ns, in ngspice runs of 1000 rows. Each row is drawn from its own generator, seeded with the run's seed and the row number. The rows go to `build/longscan/rows.csv` and the summary to `doc/longscan.md`. Rows where OUT did not settle or settled nearer the runner-up are listed there, and they do not stop the run.
