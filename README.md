# Witmin

Witmin is an analog macro for a CMOS image sensor. It selects the lowest of eight column outputs (the brightest pixel) and drives it onto the 2 pF sampling capacitor of the column ADC. Each input has its own regulated-cascode flipped voltage follower (FVF) cell, and the eight cells share the output. The macro is built from sg13_hv devices of IHP SG13G2, runs from one 3.0 to 3.6 V supply over -20 to 85 C, and is powered down between row reads by a SystemVerilog wake-up sequencer on the 1.2 V logic supply. A flag on each channel shows which channel wins, and an address encoder beside the sequencer gives the sensor the winner's channel number.

```
           gm_in[k]                 rgc_cell[k]                          shunt
VIN[k] --> M4 + R4 --Ii--> G[k] --> M3 + R3 senses OUT                  
 (x8)      M6/M5 mirror             M2 (isolated p-well on OUT), IB,     
                                    Rz + Cc across M2, CG, G clamp       
                                    follower from X[k] ------------+--> YS --RL--> Y --> M1 --> OUT --> 2 pF
                                                                   |   diode-OR of the eight X[k]    |
                                    M3 gate <----------------------+---------------------------------+
IBIAS --> bias --> VBP, VBN, VBNC; beta multiplier --> VBS (sink on Y)
pd_pre: bias lines clamped in power-down, VBP and VBNC driven by copies of their legs in the bias precharge
PD_LV, PRE_LV, CPRE_LV (1.2 V) --> level_up --> PD/PDB, PRE/PREB, CPRE/CPREB
vddd_sense forces PD high and both precharges low while VDDD is absent
flag[k]: diode in the follower drain of channel k, a quarter copy against 1/48 of the sink (gate line VBF
         from flag_bias, a mirrored copy of VBS) --> FLAG[k] (1.2 V) --> witmin_ctrl: win, valid, multi

maximum array (mode = 1), the complement on the same VIN[k] and OUT:
VIN[k] --> gm_in_max: M4p + R4 to VDD --Ii--> NMOS mirror --> G[k] --> rgc_cell_max: M2p (n-well on OUT),
           IB sink on X, PMOS follower from X[k] --> YSM (minimum-OR) --RL--> M1p from VDD --> OUT
bias_max: level-shift current (VDD - VREF)/R, R matched to RL, so the winner's X is referred to VSS
ib_gate: VBP reaches the minimum array and VBN the maximum array only while that array is awake
mode --> witmin_ctrl --> pd_min, pd_max --> PDMIN_LV, PDMAX_LV (1.2 V) --> level_up --> one array awake
```

In channel k, M4 and R4 turn VIN[k] into a current Ii that the M6/M5 mirror puts into G[k]. M3 with R3, a copy of M4 with R4, sinks Ii from G[k] at the level where OUT equals VIN[k]. M2 is the regulated cascode between X[k] and OUT. Only the channel with the lowest input keeps M2 in saturation, and its X is the highest, so it alone drives the shared follower node YS and, through the level shift of RL, the gate of the shared shunt M1. The current in RL comes from a beta multiplier in the bias block, so the shift does not follow IBIAS.

The sequencer holds the bias precharge (pre) for ten cycles of its 50 MHz clock before ready. The cells are held only in the first three (cell_pre), so the winner is chosen while the bias lines finish their precharge (doc/notes/wake-early-selection.md).

Only the winner's follower carries the sink current on Y. Its flag, a PMOS diode in the follower drain whose quarter copy is compared with 1/48 of the sink, is set while the follower carries more than about a twelfth of the sink, which eight tied followers still do. The logic block `rtl/witmin_ctrl.sv` holds the sequencer and the address encoder. The encoder synchronises the eight flags, takes only samples after ready, and once they have been unchanged for two cycles raises valid with win, the lowest flagged channel, and multi, set when more than one flag or none is set (doc/datasheet.md, "Winner address").

## Results

Extracted figures come from `signoff sim signoff/witmin.toml scan accuracy mismatch ro roconv loop loopg wake step change power pdcurrent novddd recovery model address seqbench flow -j 7 --out build/fig/ext` at commit 8014f5f, which runs every row at each corner of the row, and the mismatch rows with their 30 seeds, on the drawn core's extraction. Schematic figures, in brackets, come from the same command with `--schematic -j 5 --out build/fig/sch` at commit 657e57e (the same circuits), without the model and the two logic benches, and for scan and address at slow from a rerun described in doc/datasheet.md. Model figures, in square brackets, come from the model bench at the same corner: for accuracy the largest offset that it fits, for output_resistance its Ro, and for model_agreement its difference from the transistors; slow and fast from `signoff sim signoff/witmin.toml model --corner slow,fast -j 2 --out build/fig/model` at commit b3e50c1 (the same circuits). The table holds the rows of the specification and the two rows of the winner address. The project's other rows are in doc/datasheet.md.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| select_typical, select_corners: row scan, largest \|OUT - lowest input\| | 30 mV | 4.26 (4.26) mV | 10.3 (10.3) mV | 7.58 (7.57) mV |
| accuracy: 0.8, 1.3, 1.8 V, every channel the lowest | 30 mV | 4.26 (4.26) [4.26] mV | 10.3 (10.3) [10.3] mV | 7.57 (7.57) [7.57] mV |
| mismatch: sigma of 30 seeds, lowest input at 1.8 V | 8 mV | 4.46 (5.40) mV |  |  |
| output_resistance: \|Zout\| at 100 kHz, worst of 0.8, 1.3, 1.8 V | 20 ohm | 0.315 (0.235) [0.315] ohm | 0.468 (0.411) [0.468] ohm | 1.47 (1.45) [1.47] ohm |
| step_settling: 0.4 V steps to within 4 mV, winner on channel 3 and on channel 5 | 150 ns | 108 (106) ns | 121 (114) ns | 97.1 (92.2) ns |
| wake_up: enable to OUT within 4 mV | 500 ns | 302 (317) ns | 355 (316) ns | 319 (308) ns |
| phase_margin: loop at YS, 2 pF, seven losers, winner on channel 3 and on channel 5 | 50 deg | 56.5 (63.7) deg | 54.2 (62.0) deg | 58.7 (65.4) deg |
| active_power: every input at 1.8 V | 2.5 mW | 2.27 (2.28) mW |  |  |
| model_agreement: settled OUT, model against transistors | 5 mV | 0.180 [0.180] mV |  [0.975] mV |  [0.086] mV |
| powerdown_current (stretch): 85 C | 50 nA |  |  | 24.6 (23.0) nA |
| ro_against_conventional (stretch): one channel, schematic | 10 | 48.2 |  |  |
| sequencer_bench, sequencer_reset: failures, unknown outputs | 0 | 0 and 0 |  |  |
| sequencer_setup_slack, slow and fast, 5 % derate | 0 ns | 14.8 ns |  |  |
| sequencer_hold_slack | 0 ns | 0.115 ns |  |  |
| sequencer_route: router and DRC violations | 0 | 0 |  |  |
| address_errors (project): rows with a wrong or missing winner address | 0 | 0 (0) | 0 (0) | 0 (0) |
| address_time (project): en to valid | 600 ns | 345 (325) ns | 365 (345) ns | 345 (325) ns |

The two address rows hold for the rows of the address bench; after a row whose winner sat at 1.8 V, a new winner at 0.8 V with the other inputs 50 mV above it fails at tt and slow, where valid first rises for one clock cycle with multi set and win 0 and then again with the winner's address, later than address_time gives (doc/datasheet.md, "Winner address").

The macro is specified for a reference current IBIAS from 8 to 12 uA, 10 uA nominal. The wake-up has a design target of 400 ns at slow on the drawn core, a fifth inside its row, and meets it with 385 ns (the wake bench with the maximum array asleep beside the core, in the runs of "Maximum-select mode" below) only for a request timed as in that bench; a request just after a clock edge adds up to one clock cycle. OUT reaches its pin from each M2 source through 1.53 to 1.56 ohm of drawn wiring (`make resistance`), inside the loop, because the M3 gates sense OUT at the pin. The crossing corners are in doc/crossings.md and the datasheet is doc/datasheet.md.

Two items stay open, both listed in `signoff/pending`:

- winner_change, a row of the project's own: when the winner moves up while the macro is awake and the runner-up must take over at 0.8 V, OUT settles in 767 to 856 ns against 150 ns. Three attempts are recorded as out of reach (doc/notes/winner-change.md). The handover bench, with 3 us between edges, finds OUT within 4 mV of its final value 0.67 to 1.18 us after such a change at every corner and crossing (doc/datasheet.md).
- The LVS of the drawn core: signoff's LVS does not know the kit's isolbox. `signoff extract signoff/witmin.toml core`, which `make test` runs, matches the extraction with the schematic in its place.

### Maximum-select mode

With mode high at the request the macro selects the highest input, the darkest pixel, over 1.2 to 1.8 V. The maximum array, the PMOS complement of the minimum array on the same inputs and OUT, is built on transistors as schematics beside the drawn minimum core, and only one array is awake at a time. Its rows, from single-bench runs on the extracted minimum core and the schematic maximum array at commits 841fc06 to 987ba29, whose circuits are those of e5c698b (doc/datasheet.md, "Maximum-select mode", names each run):

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| max_accuracy: 1.2, 1.5, 1.8 V, every channel the highest, at IBIAS 8, 10 and 12 uA | 30 mV | 3.14 mV | 4.88 mV | 1.67 mV |
| max_mismatch, max_mismatch_low: sigma of 30 seeds at 1.8 and 1.2 V | 8 mV | 3.45 and 4.55 mV |  |  |
| max_output_resistance: \|Zout\| at 100 kHz | 20 ohm | 0.503 ohm | 0.626 ohm | 0.384 ohm |
| max_step_settling: 0.4 V steps to within 4 mV | 150 ns | 96.3 ns | 109 ns | 82.1 ns |
| max_wake_up | 500 ns | 295 ns | 323 ns | 288 ns |
| max_phase_margin, with no conditional region | 50 deg | 61.5 deg | 58.4 deg | 60.8 deg |
| max_active_power: every input at 1.2 V | 2.5 mW | 2.18 mW |  |  |
| mode_change: rows in both modes across power-downs, error and wake-up | 30 mV, 500 ns | 4.26 mV, 311 ns | 4.03 mV, 364 ns | 7.57 mV, 326 ns |
| max_model_agreement | 5 mV | 0.651 mV |  |  |

With the maximum array asleep beside it the minimum mode meets every row it met before; the wake-up becomes 340, 385 and 302 ns and loop_conditional 25.7, 29.3 and 22.1 dB at tt, slow and fast. The winner flags and the address belong to the minimum array, so valid stays low in the maximum mode.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It judges every row of `signoff/witmin.toml`, which includes the locked limits `signoff/witmin.limits.toml`, on the extracted core, and the drawn core's checks in `signoff/core.toml`. `make test` is the sign-off: it runs `signoff run` on both configurations after the tests. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything failing is listed in `signoff/pending`, so neither configuration can be signed off while the two items above stand.

## Commands

The two main commands:

| purpose | command |
|---|---|
| main job: the whole macro at typical, every bench, every row printed | `make typical` |
| tests and sign-off: pytest, the rule script on the drawn core, the extraction match, then `signoff run` on each configuration in signoff/ | `make test` |

`make typical` builds the RTL, the drawn core and the model, then runs every bench of `signoff/witmin.toml` at typical on the extracted core in one `signoff sim` that shares four cores (`JOBS=N` changes that), with the mismatch rows on their 30 seeds. It prints the figures of every bench at every run and a line for every row, then the table of rows from build/typical/spec/table.md. ccletter and headroom_devices read device parameters that only the schematic names and run in `make datasheet` instead. A missed row is printed as missed and the others still run; the target then exits with status 1, as it does today for winner_change. In a clean clone of commit 34011ee it took 10 min 28 s on this machine (make itself exits with 2 when the recipe returns 1), and every row but winner_change was met, the address rows with no wrong address and 345 ns from en to valid. It is not the sign-off, which is `make test`.

`.ci/run` installs what the project uses and runs `make test`. On a clean clone of commit 5c275c0, with an empty HOME, it took 22 min 18 s on 8 cores (doc/notes/simulation-time.md). Other targets:

| purpose | command |
|---|---|
| drawn core and its extraction, build/gds/core.gds and build/extract/core.spice | `make layout` |
| resistance of OUT from each M2 source to the take-off point and the pin, from build/gds/core.gds | `make resistance` |
| Verilog-A model, build/model/witmin.osdi (every simulation loads it) | `make model` |
| macro logic (sequencer and address encoder) through the stock OpenROAD flow, in build/flow | `make flow` |
| long row scan of 10,000 rows on the model, written to doc/longscan.md | `make longscan` |
| datasheet curves in doc/img | `make plots` |
| datasheet figures that draw no curve (noise, supply rejection, ranges, headroom, the letter's Cc, the handover after a winner change, the flag currents), in build/sheet | `make datasheet` |
| loop and step with Cc at the letter's bound, in a copy under build/cc-letter | `make cc-letter` |
| crossing corners: the shortest bench of each block at each corner of `corners/crossings.toml`, written to `doc/crossings.md` | `make -j2 crossings` |
| body effect of M2 at slow, -20 C | `make m2-vgs` |

## Layout

![Drawn core](doc/img/core.png)

The core is drawn by `layout/core.py` with the kit's PCells and measures 240.4 x 205.9 um, more than the 200 x 150 um of the plan. Four channels sit above the spine that holds the isolated p-well of the eight M2, and four mirrored ones below it. In each channel the PMOS row with the M5/M6 mirror is at the outer edge, the R3/R4 strips are in the middle, and the NMOS row with M3/M4 is next to the spine. M3 and M4, and M5 and M6, are common-centroid with dummies, and R3 and R4 interleave between dummy strips. Cc is centred on the fourteen strips, so it covers every strip across its width over the same middle 32 um of its 40 um. The eight CG sit in the spine on both sides of the isolated p-well, off every matched pair. Dummy columns close both ends of the array.

OUT is collected on plates of Metal2 to Metal5 over the M2 row, each source joining them through 16 cuts, and leaves the array at one point, a TopMetal1 pad in the middle of the spine that carries the OUT pin. The load and the shunt join there, and thin Metal5 lines from the same pad take OUT to the M3 gates and the Cc plates. `make resistance` computes the resistance of OUT from the drawn geometry (layout/README.md): 1.53 to 1.56 ohm from each source to the pin, contacts included. Each channel's G and X run the same length in the spine, 97.9 and 93.6 um, a short route going on past its lane. VSS shields separate the rows of different channels, the YS strap and the switching lines. A p+ ring on VSS surrounds the isolbox at 0.4 um, and VDD reaches its n-ring at fourteen places with three cuts a level. The supply and bias connectors are on the left edge, each spanning only its own tracks, and YS has VSS alone beside it. VINk and FDk leave each channel on Metal4 lanes at the outer edge of its tile. FDk is the source of the channel's follower switch, which the channel's flag feeds from VDD.

Magic does not extract the isolbox, and signoff's LVS cannot read it in a schematic. So `layout/extract_core.py` writes the core's netlist from Magic's devices and capacitance and adds the isolbox with the nets of its wells. `signoff extract signoff/witmin.toml core` compares that netlist with the schematic, which `make test` runs, and signoff simulates it in place of the schematic. `signoff/core.toml` (kind analog) runs the kit's DRC on the core, its LVS (listed in `signoff/pending` with the isolbox as its reason) and one row on the core alone. `python3 -m layout.rules build/gds/core.gds` measures LU.b and the wide-metal spaces on the drawn GDS (largest distance from N+ to a substrate tie 9.8 um against 20 um).

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block: gm_in, rgc_cell, shunt, bias, pd_pre, level_up, vddd_sense, flag, flag_bias, the maximum array's gm_in_max, rgc_cell_max, shunt_max, bias_max and ib_gate, and the upper levels core, core_max and witmin |
| layout/ | the klayout.db script of the core, its extraction, its plot, our own measurement of LU.b and the wide-metal spaces on the drawn GDS, and the resistance of OUT |
| model/ | the Verilog-A model of the macro |
| bench/ | ngspice decks, one a row or a datasheet figure, the includes for supplies, reference, clock and the sequencer in d_cosim, and the decks of the model bench |
| rtl/ | macro logic witmin_ctrl (wake-up sequencer and address encoder), its d_cosim wrapper and its self-checking testbench |
| flow/ | the script, configuration and constraints that take the macro logic through the stock OpenROAD flow |
| measure/ | Python measurements of the waveform files and reports (settling, ripple, row scan, phase margin, noise, headroom, model fit, long scan, flow figures) |
| tests/ | pytest tests of the measurements, the rule script and the resistance script, test inputs, planted faults |
| signoff/ | sign-off configurations (witmin.toml for the macro, core.toml for the drawn core), the copy of the locked limits, the pending list |
| corners/ | crossing corners, which CI does not run |
| doc/ | datasheet, design review table, design notes, long-scan record, crossing-corner results and the curves |
