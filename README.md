# Witmin

Witmin is an analog macro for a CMOS image sensor. It selects the lowest of eight column outputs (the brightest pixel) and drives it onto the 2 pF sampling capacitor of the column ADC. Each input has its own regulated-cascode flipped voltage follower (FVF) cell, and the eight cells share the output. The macro is built from sg13_hv devices of IHP SG13G2, runs from one 3.0 to 3.6 V supply over -20 to 85 C, and is powered down between row reads by a SystemVerilog wake-up sequencer on the 1.2 V logic supply.

```
           gm_in[k]                 rgc_cell[k]                          shunt
VIN[k] --> M4 + R4 --Ii--> G[k] --> M3 + R3 senses OUT                  
 (x8)      M6/M5 mirror             M2 (isolated p-well on OUT), IB,     
                                    Rz + Cc across M2, CG, G clamp       
                                    follower from X[k] ------------+--> YS --RL--> Y --> M1 --> OUT --> 2 pF
                                                                   |   diode-OR of the eight X[k]    |
                                    M3 gate <----------------------+---------------------------------+
IBIAS --> bias --> VBP, VBN, VBNC          pd_pre clamps the bias lines in power-down
PD_LV, PRE_LV (1.2 V) --> level_up --> PD/PDB, PRE/PREB  vddd_sense forces PD high and PRE low while VDDD is absent
```

In channel k, M4 and R4 turn VIN[k] into a current Ii that the M6/M5 mirror puts into G[k]. M3 with R3, a copy of M4 with R4, sinks Ii from G[k] at the level where OUT equals VIN[k]. M2 is the regulated cascode between X[k] and OUT. Only the channel with the lowest input keeps M2 in saturation, and its X is the highest, so it alone drives the shared follower node YS and, through the 0.6 V level shift of RL, the gate of the shared shunt M1.

## Results

Figures from the schematic (transistors, estimated wire loads and the isolated well's junction). No part of the macro is drawn yet, so no figure is extracted. Every figure comes from `signoff sim signoff/witmin.toml BENCH --corner CORNER` at commit 92c07c4, one run a bench and corner (`make typical` repeats the typical column). The ro_against_conventional figure comes from the same command at the commit that builds the conventional FVF from rgc_cell itself, and the power-down and absent-supply rows from the commit that adds vddd_sense.
Figures from the schematic (transistors, estimated wire loads and the isolated well's junction), taken before the core was drawn. Every figure comes from `signoff sim signoff/witmin.toml BENCH --corner CORNER` at commit 92c07c4, one run a bench and corner (`make typical` repeats the typical column). The ro_against_conventional figure comes from the same command at the commit that builds the conventional FVF from rgc_cell itself.

| row | limit | typical | slow, -20 C, 3.0 V | fast, 85 C, 3.6 V |
|---|---|---|---|---|
| select_typical, select_corners: row scan, largest \|OUT - lowest input\| | 30 mV | 4.4 mV | 9.3 mV | 7.6 mV |
| accuracy: 0.8, 1.3, 1.8 V, every channel | 30 mV | 4.4 mV | 9.3 mV | 7.6 mV |
| mismatch: sigma of 30 seeds at 1.8 V | 8 mV | 5.4 mV | | |
| output_resistance at 100 kHz | 20 ohm | 0.18 ohm | 0.63 ohm | 0.62 ohm |
| step_settling to 4 mV, 0.4 V steps | 150 ns | 107 ns | 113 ns | 105 ns |
| wake_up, enable to OUT within 4 mV | 500 ns | 450 ns | 422 ns | 418 ns |
| phase_margin, 2 pF, seven losers | 50 deg | 55.8 deg | 59.5 deg | 51.8 deg |
| active_power, every input at 1.8 V | 2.5 mW | 1.97 mW | | |
| powerdown_current (stretch) | 50 nA | 11.5 nA | | 18.6 nA |
| ro_against_conventional (stretch) | 10 | 52.9 | | |
| wake_low_input (own row): wake-up to 0.8 V on a channel that lost the row before | 500 ns | 450 ns | 422 ns | 418 ns |
| powerdown_paths (own row): power-down current after a row at 1.8 V | 1000 nA | 11.5 nA | 9.7 nA | 18.6 nA |
| vddd_absent_current (own row): VDD current after VDD ramps up with VDDD at 0 V | 1000 nA | 0.41 nA | 0.31 nA | 5.5 nA |
| vddd_absent_pd, vddd_absent_pre (own rows): VDD - PD and PRE in the same run | 0.1 V | 0 V and 0.9 nV | 0 V and 4 pV | 0 V and 89 nV |
| winner_change (own row): the winner steps 100 mV up and back at 0.8 and 1.8 V, OUT within 4 mV | 150 ns | no value | no value | no value |
| model_agreement | 5 mV | not built | | |
| sequencer_bench, sequencer_reset | 0 | 0 and 0 | | |
| sequencer slack and route | 0 | not built | | |

The rows marked as own are the project's, in `signoff/witmin.toml`. They keep the cases of a low input at wake-up, of current paths in power-down and of an absent logic supply binding at every corner. The ripple of OUT over the last 100 ns of every wake-up and scan row stays below 0.1 mV at each corner. What is not met or not built yet is listed in `signoff/pending`, which CI prints.

## Layout

![Drawn core](doc/img/core.png)

The core (eight channels and the isolated p-well of the eight M2) is drawn by `layout/core.py` with the kit's PCells and measures 244.0 x 201.6 um, more than the 200 x 150 um of the plan. Four channels sit above the spine that holds the isolated p-well, and four mirrored ones below it. In each channel the PMOS row with the M5/M6 mirror is at the outer edge, the R3/R4 strips are in the middle, and the NMOS row with M3/M4 is next to the spine. Cc lies over the strips and CG over the NMOS row. OUT and YS are straps along the spine, and the supply and bias connectors are on the left edge. Dummy strips and transistors close both ends of the array.

| check | result |
|---|---|
| DRC, kit's KLayout deck with its extra rules | no violation |
| LVS by Magic and netgen, without the isolbox | 168 devices and 18 ports match |
| the core's extraction, with the isolbox, against the schematic | match |
| wiring capacitance, C only | 3.86 pF |

Magic does not extract the isolbox, and signoff's LVS cannot read it in a schematic. So `layout/extract_core.py` writes the core's netlist from Magic's devices and capacitance and adds the isolbox with the nets of its wells. signoff compares that netlist with the schematic (`signoff extract signoff/witmin.toml core`) and simulates it in place of the schematic. The DRC and the Magic LVS come from `signoff run --only drawn` on a configuration of kind analog for the core, which `signoff/pending` still lists. With the extracted core, the accuracy bench at typical gives 4.4 mV, as the schematic did.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It judges every row of `signoff/witmin.toml`, which includes the locked limits `signoff/witmin.limits.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything failing is listed in `signoff/pending`.

## Commands

| purpose | command |
|---|---|
| main job: the whole macro at typical, every bench, figures printed | `make typical` |
| drawn core and its extraction, build/gds/core.gds and build/extract/core.spice | `make layout` |
| tests: pytest, then `signoff run` on each configuration in signoff/ | `make test` |
| crossing corners: the shortest bench of each block at each corner of `corners/crossings.toml`, written to `doc/crossings.md` | `make -j2 crossings` |

`.ci/run` installs what the project uses and runs `make test`. `make m2-vgs` repeats the body-effect measurement of M2 at slow, -20 C.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block: gm_in, rgc_cell, shunt, bias, pd_pre, level_up, vddd_sense, and the upper levels core and witmin |
| cells/ | one hand-written SPICE subcircuit a block: gm_in, rgc_cell, shunt, bias, pd_pre, level_up, and the upper levels core and witmin |
| layout/ | the klayout.db script of the core, its extraction and its plot |
| bench/ | ngspice decks, one a row, and the includes for supplies, reference, clock and the sequencer in d_cosim |
| rtl/ | wake-up sequencer, its d_cosim wrapper and its self-checking testbench |
| measure/ | Python measurements of the waveform files (settling, ripple, row scan, phase margin) |
| layout/ | our own measurement of two kit rules (LU.b and the wide-metal spaces) on the drawn GDS |
| tests/ | pytest tests of the measurements and the rule script, test inputs, planted faults |
| signoff/ | sign-off configuration, the copy of the locked limits, the pending list |
| corners/ | crossing corners, which CI does not run |
| doc/ | design review table, datasheet, design notes and the crossing-corner results |
