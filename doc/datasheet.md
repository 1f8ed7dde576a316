# Witmin datasheet

Witmin selects the lowest of eight column outputs of a CMOS image sensor, which is the brightest pixel, and drives it onto the 2 pF sampling capacitor of the column ADC. Each input has its own regulated-cascode flipped voltage follower (FVF) cell, and the eight cells share the output, with an output resistance at 100 kHz of at most 1.47 ohm at the three corners (output_resistance). The macro is built from sg13_hv devices of IHP SG13G2, runs from one 3.0 to 3.6 V supply over -20 to 85 C, and is powered down between row reads. A wake-up sequencer in SystemVerilog brings it from power-down to a settled output in under 500 ns. A flag on each channel's follower shows which channel wins, and an encoder beside the sequencer gives the winner's address to the sensor's logic.

- Output minus lowest input within 10.3 mV untrimmed over 0.8 to 1.8 V and every corner, mismatch sigma 4.5 mV at typical
- 0.4 V steps settle to 4 mV in 121 ns into 2 pF, wake-up in 385 ns ("Maximum-select mode") for a request timed as in the wake bench (a request just after a clock edge adds up to one clock cycle), both at the slow corner
- Winner address valid 365 to 405 ns after enable at every corner in the rows of the address bench, with the maximum array asleep, ties and flat fields reported as such; at tt and slow, among others, it fails after a row whose winner sat at 1.8 V when the new winner is at 0.8 V and the other inputs 50 mV above it (see "Winner address")
- 2.3 mW while selecting, 25 nA in power-down at 85 C
- Reference current 8 to 12 uA, 1.2 V logic supply in either order with VDD
- Maximum-select mode for dark pixels: OUT within 4.9 mV of the highest input over 1.2 to 1.8 V at every corner, a mode change in one power-down
- Drawn core of 240.4 x 205.9 um, Verilog-A model for system simulation

Every figure names its view and its run. The flags and flag_bias were added after the runs of the noise, supply-rejection, range, recovery, Cc-letter and handover figures, the curves of `make plots` and the model figures at slow and fast, which name their commits and were not run again. "Extracted" is the drawn core, extracted with capacitance, with the other blocks as schematics. The tables up to "Winner address" predate the maximum array; the section "Maximum-select mode" gives the rows of both modes with both arrays in the macro. "Schematic" is every block as a schematic. "Model" is the Verilog-A model of `model/witmin.va` with parameters fitted at the same corner. The corners are typical (tt, 3.3 V, 27 C), slow (ss, 3.0 V, -20 C, worst-case resistors and capacitors) and fast (ff, 3.6 V, 85 C, best-case resistors and capacitors).

## Pins

| pin | direction | level | description |
|---|---|---|---|
| VIN0 to VIN7 | input | 0.8 to 1.8 V | column outputs, each through its own source impedance (1 kOhm in every bench) |
| OUT | output | 0.8 to 1.8 V, maximum mode 1.2 to 1.8 V | lowest input, or the highest in the maximum mode, into the 2 pF sampling capacitor of the column ADC |
| FLAG0 to FLAG7 | output | 1.2 V logic | winner flag of each channel of the minimum array, to flag[7:0] of the logic; low in power-down, in the maximum mode and while VDDD is absent |
| IBIAS | input | 10 uA, 8 to 12 uA | reference current sunk by the macro, opened in power-down |
| PD_LV | input | 1.2 V logic | power-down from the wake-up sequencer, high in power-down |
| PRE_LV | input | 1.2 V logic | bias precharge from the wake-up sequencer, high for ten clock cycles after the request |
| CPRE_LV | input | 1.2 V logic | cell precharge from the wake-up sequencer, high for the first three of those cycles |
| PDMIN_LV | input | 1.2 V logic | power-down of the minimum array from pd_min of the sequencer, high while it sleeps |
| PDMAX_LV | input | 1.2 V logic | power-down of the maximum array from pd_max of the sequencer, high while it sleeps |
| VDD | supply | 3.0 to 3.6 V | analog supply |
| VDDD | supply | 1.08 to 1.32 V | logic supply of the five level shifters, the supply sense and the flag outputs, may be absent while VDD is up |
| VSS | supply | 0 V | ground, also the substrate |

The logic (`rtl/witmin_ctrl.sv`) is delivered as RTL for the sensor's logic and runs from a 50 MHz clock. It holds the wake-up sequencer (`rtl/wake_seq.sv`) and the address encoder (`rtl/address_encoder.sv`).

| logic port | direction | description |
|---|---|---|
| clk | input | 50 MHz |
| rst_n | input | asynchronous reset, low active; gives pd high and every other output low |
| en | input | request, synchronised in two flops |
| mode | input | 1 selects the maximum array; synchronised in two flops and taken with the request, so it changes the array only through power-down |
| flag[7:0] | input | from FLAG0 to FLAG7, synchronised in two flops |
| pd | output | to PD_LV |
| pre | output | to PRE_LV |
| cell_pre | output | to CPRE_LV, from a flop of its own |
| ready | output | OUT may be sampled once it is high and OUT has settled (see wake-up time) |
| win[2:0] | output | lowest channel whose flag is set, while valid is high; 0 while valid is low |
| valid | output | win and multi hold the current flags; falls with ready; stays low in the maximum mode, whose array has no flags |
| multi | output | more than one flag or none is set, while valid is high |
| pd_min | output | to PDMIN_LV: high in power-down and in the maximum mode |
| pd_max | output | to PDMAX_LV: high in power-down and in the minimum mode |

## Operating conditions

| parameter | range |
|---|---|
| VDD | 3.0 to 3.6 V |
| VDDD | 1.08 to 1.32 V, in either order with VDD |
| temperature | -20 to 85 C |
| IBIAS | 8 to 12 uA, 10 uA nominal |
| inputs | 0.8 to 1.8 V, lowest input at least 50 mV below the runner-up; maximum mode 1.2 to 1.8 V, highest input at least 50 mV above the runner-up |
| load on OUT | 2 pF |

## Electrical characteristics

Each cell gives the extracted figure, the schematic figure in brackets and the model's in square brackets where the model bench gives one. Extracted figures come from `signoff sim signoff/witmin.toml scan accuracy mismatch ro roconv loop loopg wake step change power pdcurrent novddd recovery model address seqbench flow -j 7 --out build/fig/ext` at commit 8014f5f, which runs each row at its own corners and the mismatch rows with their 30 seeds. Schematic figures come from the same command without the model and the two logic benches, with `--schematic -j 5 --out build/fig/sch`, at commit 657e57e, whose circuits are those of 8014f5f. There the scan and address benches at slow stopped on an error of the Icarus shim (a time reversal of 1.5 ps), and their schematic figures at slow come from `signoff sim signoff/witmin.toml scan address --corner slow --schematic` with the logic of commit 1aa1ed0, whose precision of 10 ps absorbs such a step (doc/notes/bench-faults.md). Model figures come from the model bench of the extracted run at tt and from `signoff sim signoff/witmin.toml model --corner slow,fast -j 2 --out build/fig/model` at commit b3e50c1, whose circuits are those of 8014f5f. A row with only a tt figure is set at typical by the specification, and the sequencer rows have no analog corner. The local-loop rows run on schematic channels in every view.

### Rows of the specification

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| select_typical, select_corners: row scan, largest \|OUT - lowest input\| | 30 mV | 4.26 (4.26) mV | 10.3 (10.3) mV | 7.58 (7.57) mV |
| accuracy: 0.8, 1.3, 1.8 V, every channel the lowest | 30 mV | 4.26 (4.26) [4.26] mV | 10.3 (10.3) [10.3] mV | 7.57 (7.57) [7.57] mV |
| mismatch: sigma of 30 seeds, lowest input at 1.8 V | 8 mV | 4.46 (5.40) mV |  |  |
| output_resistance: \|Zout\| at 100 kHz, worst of 0.8, 1.3, 1.8 V | 20 ohm | 0.315 (0.235) [0.315] ohm | 0.468 (0.411) [0.468] ohm | 1.47 (1.45) [1.47] ohm |
| step_settling: 0.4 V steps to within 4 mV | 150 ns | 108 (106) ns | 121 (114) ns | 97.1 (92.2) ns |
| wake_up: enable to OUT within 4 mV | 500 ns | 302 (317) ns | 355 (316) ns | 319 (308) ns |
| phase_margin: loop at YS, 2 pF, seven losers | 50 deg | 56.5 (63.7) deg | 54.2 (62.0) deg | 58.7 (65.4) deg |
| active_power: every input at 1.8 V | 2.5 mW | 2.27 (2.28) mW |  |  |
| model_agreement: settled OUT, model against transistors | 5 mV | 0.180 [0.180] mV |  [0.975] mV |  [0.086] mV |
| powerdown_current (stretch): 85 C | 50 nA |  |  | 24.6 (23.0) nA |
| ro_against_conventional (stretch): one channel, schematic | 10 | 48.2 |  |  |
| sequencer_bench, sequencer_reset: failures, unknown outputs | 0 | 0 and 0 |  |  |
| sequencer_setup_slack, slow and fast, 5 % derate | 0 ns | 14.8 ns |  |  |
| sequencer_hold_slack | 0 ns | 0.115 ns |  |  |
| sequencer_route: router and DRC violations | 0 | 0 |  |  |

The loop and step benches run twice in each run, with the winner on channel 3, at the end of the top row of the drawn array, and on channel 5, inside the bottom row. The rows take the worse of the two, and the extracted figures of the two winners are:

| figure | tt | slow | fast |
|---|---|---|---|
| phase margin, channel 3 and channel 5 | 56.51 and 56.54 deg | 54.24 and 54.28 deg | 58.70 and 58.73 deg |
| step settling, channel 3 and channel 5 | 107.6 and 107.7 ns | 120.9 and 120.9 ns | 97.1 and 97.1 ns |

### Rows of the project

These rows hold design targets of our own, each with a bench in `signoff/witmin.toml`.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| wake_low_input: wake-up to 0.8 V on a channel that lost the row before | 500 ns | 302 (317) ns | 352 (314) ns | 319 (307) ns |
| winner_change: the winner steps 100 mV up and back, 0.8 and 1.8 V | 150 ns | 807 (766) ns | 856 (822) ns | 767 (741) ns |
| powerdown_paths: power-down current after a row at 1.8 V | 1000 nA | 14.0 (12.1) nA | 11.6 (10.2) nA | 24.6 (23.0) nA |
| vddd_absent_current: VDD current with VDDD at 0 V | 1000 nA | 0.866 (0.676) nA | 0.701 (0.521) nA | 8.77 (9.36) nA |
| mismatch_mid, mismatch_low: sigma of 30 seeds at 1.3 and 0.8 V | 8 mV | 3.52 and 2.38 (4.12 and 2.67) mV |  |  |
| local_loop: phase margin at the winner's G, schematic channels | 50 deg | 69.6 deg | 72.1 deg | 65.6 deg |
| loop_conditional: \|T\| where the phase at YS passes -180 below crossover | 20 dB | 30.4 (31.2) dB | 34.5 (35.3) dB | 26.5 (26.9) dB |
| accuracy_ibias: accuracy at IBIAS 8 and 12 uA | 30 mV | 4.38 and 4.15 (4.38 and 4.15) mV | 9.40 and 11.3 (9.41 and 11.3) mV | 7.69 and 7.49 (7.68 and 7.49) mV |
| phase_margin_ibias: phase margin at YS, IBIAS 8 and 12 uA | 50 deg | 59.1 and 54.1 (65.8 and 61.6) deg | 57.5 and 51.3 (64.6 and 59.3) deg | 60.5 and 56.9 (66.8 and 63.9) deg |
| local_loop_ibias: phase margin at G, IBIAS 8 and 12 uA | 50 deg | 67.0 and 71.5 deg | 69.8 and 73.9 deg | 61.8 and 68.1 deg |
| range_recovery: error of a row after one at 0.3 or 2.3 V | 30 mV | 4.26 (4.26) mV | 10.3 (10.3) mV | 7.58 (7.57) mV |
| model_offset: largest offset that the model bench fits | 6 mV | 4.26 mV |  |  |
| address_errors: rows with a wrong or missing winner address, scan and flat rows | 0 | 0 (0) | 0 (0) | 0 (0) |
| address_time: en to valid | 600 ns | 345 (325) ns | 365 (345) ns | 345 (325) ns |

winner_change is not met and is recorded as out of reach (see "Winner change while awake"). model_offset is set at typical, where the specification sets mismatch. The model bench fits 10.3 mV at slow and 7.57 mV at fast.

The mismatch rows draw their 30 seeds on the devices of the extracted netlist in the order of the netlist. Each change of the extracted netlist moves the devices in that order, so the same seeds give another draw: 4.46 mV at 1.8 V with the flags and the FD pins, 4.92 mV on the repaired core before them and 4.02 mV before the repair, where the schematic keeps 5.40 mV.

### Wake-up

The wake-up has a design target of 400 ns at slow on the drawn core, a fifth inside the row's 500 ns. The drawn core reaches 355 ns at slow, 302 ns at typical and 319 ns at fast (the table above), and 385, 340 and 302 ns with the maximum array asleep beside it ("Maximum-select mode"). Of these, 226 ns are the synchroniser and the ten cycles of bias precharge, after which ready rises. The cells select from the fourth cycle, so at ready OUT has mostly settled (doc/notes/wake-early-selection.md).

### Output resistance and the drawn OUT

The extraction carries capacitance only, so the resistance of OUT's wiring is computed from the drawn geometry (`make resistance`, layout/resistance.py, with the kit's typical sheet and cut values). Each M2 source reaches the OUT pin through 1.53 to 1.56 ohm, contacts included. The pin lies on the pad where OUT leaves the array, where the shunt and the load join and from which the M3 gates take OUT on lines that carry no DC current, so the resistance from the take-off point to the pin is 0 and the source resistance lies inside the loop. Beside it, the macro's Ro at 100 kHz is at most 1.47 ohm at the three corners (output_resistance). Before the repair of the drawn core the same script gave 42.5 to 44.0 ohm from the sources to the pin, on a connector that the IB currents shared with the sense.

## Operation

While en is low the sequencer holds pd high and the macro draws only leakage. When en rises it is synchronised in two flops, pd falls and pre and cell_pre rise on the second clock edge, cell_pre falls after three cycles, pre is held for ten and then ready rises. During the bias precharge copies of the VBNC and VBP legs of the bias block drive those lines at the current density of the legs, so VBP is within 50 mV of its working level 42 to 50 ns after pd falls, against about 80 ns at slow without them (the wake bench on the schematic at commit 9cfa4c4 and at 8e3e7f3, with VBP saved in a copy of its deck). During the cell precharge every G is held at VDD, every mirror gate is pulled down by a 5 uA sink and VBS is driven from VBN. OUT rises to about 2.0 V, above every input. At the fall of cell_pre the channel with the lowest input takes over and OUT falls to it while the bias precharge goes on. Dropping en asserts pd and clears ready at once.

When the row before left OUT high, OUT first dips at the enable (to 0.5 V at slow, extracted), because M1 conducts before the IB sources are up. The cell precharge then lifts it, and the dip adds nothing to the wake-up time.

In each channel, M4 with R4 turns VIN into a current Ii that the M6/M5 mirror puts into G. M3 with R3, a copy of M4 with R4, sinks Ii from G at the level where OUT equals VIN. M2 is the regulated cascode between X and OUT. Only the channel with the lowest input keeps M2 in saturation, and its X is the highest, so it alone drives the shared follower node YS and, through the level shift of RL, the gate of the shared shunt M1.

The inputs may move while the macro is awake. A step of the winning input settles as the step row gives. A change of winner at the bottom of the range is slow, see "Winner change while awake".

## Winner address

Only the winner's follower carries the sink current on Y, so a flag on each follower drain tells which channel OUT follows (`cells/flag.spice`, one a channel). A PMOS diode in the follower drain, above the power-down switch, mirrors a quarter of the follower current into a comparator node against a reference of 1/48 of the sink current, so the flag is set while its follower carries more than about a twelfth of the sink. An inverter at VDD squares the comparator node and an inverter on VDDD gives FLAG[k] at 1.2 V. The references take their gate line VBF from `cells/flag_bias.spice`, a copy of VBS through a PMOS mirror. Hung on VBS itself, the losing flags fed back into the sink on Y and took 6 dB of loop gain at 100 kHz at fast (doc/notes/flag-reference-coupling.md).

The flags bench sets channel 3 lowest with the runner-up 50 mV above, and then all eight inputs equal, at 0.8, 1.3 and 1.8 V, and reads the currents at the operating point of the extracted core. The figures do not change with the level by more than the digits shown, except the largest loser current, which the table gives at 1.8 V.

| corner | sink on Y | threshold, share of the sink | largest loser current | each of eight tied, over the threshold | current that the flags add |
|---|---|---|---|---|---|
| tt | 49.1 uA | 4.40 uA, 0.090 | 0.46 nA | 6.14 uA, 1.39 | 8.4 uA |
| slow | 40.5 uA | 3.54 uA, 0.087 | 0.003 nA | 5.06 uA, 1.43 | 7.2 uA |
| fast | 61.5 uA | 5.70 uA, 0.093 | 57 nA | 7.69 uA, 1.35 | 10.4 to 10.5 uA |

The threshold sits below an eighth of the sink at every corner, so in a flat field each of eight tied followers carries 1.35 to 1.43 times it and every flag is set. The largest leakage of a loser, at fast and 1.8 V, is a hundredth of the threshold. The added current is the winner's copy, which carries its reference current, and the 7.3 uA of flag_bias at typical. With all eight tied every copy carries its reference, about 8 uA more. Active power with every input at 1.8 V is 2.27 mW at typical against 2.22 mW without the flags.

The encoder samples flag[7:0] through two flops. It compares only samples that the first flop took after the edge on which ready rose, because during the precharge every follower conducts and all eight flags are high until the cells have selected (doc/notes/address-stale-flags.md). Once three successive synchronised samples agree, so that the flags have been unchanged for two cycles, valid rises, on the fifth clock edge after ready at the earliest, and win and multi give the address. A change of the flags while ready is high drops valid on the third edge after the change and raises it with the new address on the fifth. valid falls with ready. At tt and slow, and at some other combinations of process, supply, temperature and IBIAS, the address fails after a row whose winner sat at 1.8 V, when the new winner is at 0.8 V and the other inputs are 50 mV above it: the losers' flags clear after the encoder's window, so valid first rises for one clock cycle with multi set and win 0, then falls and rises again with the winner's address, later than en to valid in the table below. With the other inputs spread 50 to 350 mV above such a winner the address is right, but valid also rises later than the table gives, and at slow with IBIAS 8 uA it fails in the same way. At fast the flags settle inside the window and the address is right. No row of the address bench or of the row scan has such a fall: the largest fall of the winning level from one row to the next is from 1.8 to 1.1 V.

The address bench wakes the macro through the logic in d_cosim for the eight rows of the row scan, each channel the lowest once, and for three flat rows with all eight inputs at 0.8, 1.3 and 1.8 V. The address is read at both ends of every interval in which valid is high.

| corner | rows with a wrong or missing address | en to valid, worst | en to OUT within 4 mV, worst | valid after OUT within 4 mV | flags set in the flat rows |
|---|---|---|---|---|---|
| tt | 0 | 345 ns | 331 ns | -2 to 64 ns | 8, multi |
| slow | 0 | 365 ns | 356 ns | -31 to 63 ns | 8, multi |
| fast | 0 | 345 ns | 321 ns | 7 to 50 ns | 8, multi |

Valid may come before OUT's last millivolts, because the flags settle with the winner's X and not with OUT. The own rows address_errors and address_time (600 ns) are met at every corner in the rows of the address bench, not in the case above. With the maximum array asleep beside the core, address_time is 365, 405 and 365 ns at tt, slow and fast (`.ci/run` on a clean clone of commit 70993ed, with the circuits that this datasheet describes). In power-down every flag is low and draws only leakage, because the follower switch is open, the diode is pulled to VDD, the comparator node is cleared and VBF is clamped to VSS. The power-down current at fast rose from 21.4 to 24.6 nA with the flags. Without VDDD the output inverter's NMOS holds FLAG[k] low.

The diode in the follower drain changes the loop slightly. The phase margin at slow with IBIAS at 12 uA is 51.3 deg against 51.9 deg without the flags, and the output resistance at fast with the lowest input at 0.8 V is 1.47 ohm against 0.96 ohm. Replacing the winner's flag by a tie to VDD in a copy of the ro deck at fast gave 0.96 ohm again, so the diode's impedance in the winner's follower drain sets it. The follower keeps 0.66 V above VDSAT at 3.0 V, slow, -20 C with the winner at 1.8 V (see the headroom table).

Runs: address and the rows on the extracted core in build/fig/ext at commit 8014f5f (see Electrical characteristics), and `signoff sim signoff/witmin.toml flags --corner tt,slow,fast -j 2 --out build/sheet/flags` at commit 657e57e, the command of `make datasheet` for this bench. The figures without the flags come from a copy of the project at commit 4f72dbb with every flag replaced by a tie of FD to VDD (loop at slow, ro at fast), and the tie of the winner's FD alone from a copy of the ro deck of the extracted run at commit 8014f5f.

## Maximum-select mode

With mode high at the request, the macro selects the highest of the eight inputs, the darkest pixel of the row, and drives it onto OUT. The minimum array cannot do this: its shunt only pulls OUT down and its diode-OR only passes the highest X. The maximum array is its complement on the same VIN0 to VIN7 and OUT: in each channel a PMOS M4 with R4 to VDD turns the input into Ii, a cascoded NMOS mirror puts it into G, a PMOS M3 with R3 senses OUT, and the PMOS M2 in its own n-well on OUT is the regulated cascode between OUT and X, with an IB sink on X. The winner has the lowest X, which its PMOS follower passes to the shared node YSM, and a PMOS shunt M1 from VDD to OUT takes its gate from YSM through the level shift of RL. Only one array is awake at a time. The maximum array is built on transistors as schematics (cells/core_max.spice with gm_in_max and rgc_cell_max, shunt_max, bias_max, ib_gate) and is not drawn yet; the minimum core in every run below is the drawn, extracted one.

**X window.** The winner's X would sit VSG of M1, the shift and VSG of the follower below VDD, so it would move with the supply. bias_max therefore drives the shift with (VDD - VA)/Rr, where Rr is eight RL long and VA is the top of two PMOS diodes, copies of M1 and the follower, on an NMOS diode; the source on Y carries eight times that current, so the drop on RL is VDD - VA and the winner's X sits near the NMOS diode's VGS, referred to VSS. The accuracy bench reads the winner's X over every channel and level from 1.2 to 1.8 V (figures max_x_low_v and max_x_high_v):

| corner | IBIAS 8 uA | 10 uA | 12 uA |
|---|---|---|---|
| tt, 3.3 V, 27 C | 0.607 to 0.610 V | 0.564 to 0.568 V | 0.527 to 0.530 V |
| slow, 3.0 V, -20 C | 0.538 to 0.542 V | 0.497 to 0.501 V | 0.461 to 0.465 V |
| fast, 3.6 V, 85 C | 0.666 to 0.670 V | 0.621 to 0.624 V | 0.580 to 0.584 V |

X stays within 0.46 to 0.67 V over the corners, both ends of the supply and of IBIAS, against about 0.9 V of movement for an X referred to VDD (design review B5).

**Range.** The PMOS M2's gate sits one VSG below OUT, and the NMOS mirror into G needs room above VSS, so the rows of the mode are set over 1.2 to 1.8 V, where the dark pixels of a row sit. The maxrange bench sweeps the highest input with the other seven 50 to 350 mV below it. OUT stays within 30 mV of the highest input between:

| corner | lowest level | highest level |
|---|---|---|
| tt | 1.000 V | 2.608 V |
| slow | 1.039 V | 2.502 V |
| fast | 0.961 V | 2.559 V |

Below the lowest level OUT stays above the input, by 146 to 204 mV at 0.8 V (doc/img/max_accuracy.png).

**Mode and wake-up.** mode is sampled with en through two flops, and pd_min and pd_max take it on the clock edge where the request is taken, so a change of mode while the macro is awake acts only at the next request. The array of the other mode stays in power-down, with its IB gate line clamped by ib_gate, and loads OUT with its wells and gates only: no DC path from OUT or VDD, its shunt off. In the maximum mode the cell precharge pulls every G down and drives each mirror gate up with 5 uA, so OUT starts below the range and the winner takes over from below, as the minimum mode does from above. When the row before left OUT high, OUT may first rise at the enable (to 2.45 V at fast after a row at 1.8 V, not at tt or slow), because the PMOS shunt conducts before the IB sinks are up; the cell precharge then pulls it down. Without VDDD both arrays are held in power-down (vddd_absent_arrays). The flags belong to the minimum array, so in the maximum mode every FLAG is low and valid stays low.

**Rows.** Each maximum-mode row is given with the minimum mode's matching row, at the same corner and commit, on the extracted minimum core and the schematic maximum array.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| max_accuracy: 1.2, 1.5, 1.8 V, every channel the highest; accuracy beside it | 30 mV | 2.44; 4.26 mV | 4.02; 10.3 mV | 1.25; 7.57 mV |
| max_accuracy_ibias: IBIAS 8 and 12 uA; accuracy_ibias beside it | 30 mV | 1.80 and 3.14; 4.38 and 4.15 mV | 3.17 and 4.88; 9.40 and 11.3 mV | 0.91 and 1.67; 7.68 and 7.49 mV |
| max_mismatch, max_mismatch_low: sigma of 30 seeds at 1.8 and 1.2 V; mismatch at 1.8 V beside it | 8 mV | 3.45 and 4.55; 4.47 mV |  |  |
| max_output_resistance: \|Zout\| at 100 kHz, worst of 1.2, 1.5, 1.8 V; output_resistance beside it | 20 ohm | 0.503; 0.315 ohm | 0.626; 0.468 ohm | 0.384; 1.47 ohm |
| max_step_settling: 0.4 V steps at 1.2 to 1.6 and 1.4 to 1.8 V to within 4 mV; step_settling beside it | 150 ns | 96.3; 105 ns | 109; 119 ns | 82.1; 92.6 ns |
| max_wake_up: enable to OUT within 4 mV, the winner lost the row before; wake_up beside it | 500 ns | 295; 340 ns | 323; 385 ns | 288; 302 ns |
| max_phase_margin: loop at YSM, 2 pF; phase_margin beside it | 50 deg | 61.5; 60.4 deg | 58.4; 59.7 deg | 60.8; 60.5 deg |
| max_loop_conditional: crossings of -180 deg below crossover; loop_conditional (gain there) beside it | 0 | 0; 25.7 dB | 0; 29.3 dB | 0; 22.1 dB |
| max_active_power: every input at 1.2 V; active_power (1.8 V) beside it | 2.5 mW | 2.18; 2.27 mW |  |  |
| mode_change: rows in the minimum, maximum, maximum and minimum mode, largest error | 30 mV | 4.26 mV | 4.03 mV | 7.57 mV |
| mode_change_wake: the same rows, largest wake-up | 500 ns | 311 ns | 364 ns | 326 ns |
| max_model_agreement: settled OUT, model against transistors; model_agreement beside it | 5 mV | 0.651; 0.180 mV | 1.08; 0.975 mV | 0.330; 0.085 mV |
| powerdown_current, powerdown_paths: both arrays asleep, after a row at 1.8 V | 50 nA at fast | 14.8 nA | 12.4 nA | 30.7 nA |
| vddd_absent_arrays: PDMIN and PDMAX below VDD by at most, without VDDD | 0.1 V | 0 V | 0 V | 0 V |

The maximum loop has no conditional region at all: a damping branch on X (a switch, 65 kOhm and 1 pF) takes out the pole pair that a PMOS shunt with its small drain conductance leaves, so max_loop_conditional counts crossings of -180 degrees below crossover instead of a gain (doc/notes/max-loop-rhp.md). The minimum mode's rows with the maximum array asleep beside it: wake_up 340, 385 and 302 ns at tt, slow and fast, against 302, 355 and 319 ns before the maximum array (the extracted table under Electrical characteristics). loop_conditional is 25.7, 29.3 and 22.1 dB against 30.4, 34.5 and 26.5 dB before the maximum array; at fast, 22.1 dB against its 20 dB, it is the row with the least margin.

![Maximum-mode step response](img/max_step.png)

![Mode change](img/mode.png)

![Maximum-mode error against level](img/max_accuracy.png)

**Model.** `model/witmin.va` takes the mode as the parameter mode (0 minimum, 1 maximum), with a smooth maximum of the same width and its own fitted offsets at 1.2, 1.5 and 1.8 V, slew, pole and Ro from maximum-mode block runs of the model bench:

| parameter | bench figure | tt | slow | fast |
|---|---|---|---|---|
| offset at 1.2 V | max_offset_low_mv | 2.44 mV | 4.02 mV | 1.25 mV |
| offset at 1.5 V | max_offset_mid_mv | 0.065 mV | 0.148 mV | -0.141 mV |
| offset at 1.8 V | max_offset_high_mv | -0.236 mV | -0.098 mV | -0.495 mV |
| rising slew, 20 to 80 % of a 0.6 V step | max_rise_v_per_us | 14.5 V/us | 11.1 V/us | 16.9 V/us |
| falling slew | max_fall_v_per_us | 16.6 V/us | 12.4 V/us | 21.3 V/us |
| time constant of the pole, slowest level | max_tau_ns | 19.8 ns | 27.1 ns | 13.1 ns |
| output resistance at 100 kHz, largest level | max_ro_ohm | 0.503 ohm | 0.626 ohm | 0.384 ohm |

Runs: single benches, `signoff sim signoff/witmin.toml BENCH --corner CORNER` with the outputs in build/run, at commits 841fc06 to 987ba29, whose circuits are those of e5c698b: accuracy at tt, slow and fast with both reference currents (deck of 5b16cb4), mismatch at tt with its 30 seeds, ro, maxloop, loop, step, wake, pdcurrent, novddd and model at each corner, power and maxpower at tt; maxstep, mode and maxrange of `make plots` in build/fig (at 5b16cb4, maxrange at 987ba29). The curves are drawn by `python3 doc/plots.py max_step mode_wake max_accuracy` from those runs.

## Typical curves

All curves are drawn by `doc/plots.py` (`make plots`) from the runs that each picture names in grey, on the extracted core unless it says otherwise.

![Loop gain at YS](img/loop.png)

![Step response](img/step.png)

![Wake-up](img/wake.png)

![Error against level](img/accuracy.png)

![Mismatch](img/mismatch.png)

![Output resistance against frequency](img/ro.png)

![Long row scan on the model](img/longscan.png)

## Output resistance beside a conventional FVF

The roconv bench places one regulated-cascode channel beside a conventional FVF of the same sizes and currents. The conventional cell is a second rgc_cell whose G is held by a source set to the G of the regulated cell, so that both sit at the same OUT with the same M2, IB, Rz and Cc, follower, shunt and 2 pF. The lowest input is 1.3 V. The channels are schematics, as the stretch row ro_against_conventional takes them.

| corner | regulated, 100 kHz | conventional, 100 kHz | ratio at 100 kHz | at 1 MHz | at 10 MHz |
|---|---|---|---|---|---|
| tt | 0.674 ohm | 32.6 ohm | 48.4 | 9.10 | 0.96 |
| slow | 0.676 ohm | 29.0 ohm | 42.9 | 7.86 | 0.92 |
| fast | 0.767 ohm | 42.6 ohm | 55.5 | 10.5 | 1.03 |

The regulated channel stays near 0.2 ohm up to about 10 kHz and then rises at 20 dB a decade, while the conventional one is flat up to about 100 kHz. The advantage is a factor of 43 to 56 at 100 kHz, 8 to 10 at 1 MHz and none at 10 MHz. The whole macro, eight channels on the extracted core, has at most 1.47 ohm at 100 kHz over the three levels and corners (output_resistance).

Runs: roconv of `make plots` at commit e49c9d7 (build/fig), whose circuits and benches are those of 9cfa4c4; output_resistance from the extracted run at commit 8014f5f (see Electrical characteristics).

## Noise

The noise bench runs `.noise` at OUT from 1 kHz to 100 MHz on the extracted core and integrates the output density over that band, which holds the whole closed-loop response. These are estimates: ngspice has no periodic noise analysis and its devices are silent in a transient, so the sampling by the ADC is not simulated. kT/C of the 2 pF sampling capacitor is given for comparison.

| corner | 0.8 V | 1.3 V | 1.8 V | -3 dB bandwidth at 0.8, 1.3, 1.8 V | kT/C of 2 pF |
|---|---|---|---|---|---|
| tt | 430 uV rms | 481 uV rms | 512 uV rms | 6.1, 8.9, 9.7 MHz | 45.5 uV rms |
| slow | 370 uV rms | 426 uV rms | 451 uV rms | 4.7, 7.6, 8.0 MHz | 41.8 uV rms |
| fast | 487 uV rms | 535 uV rms | 568 uV rms | 7.5, 10.4, 11.4 MHz | 49.7 uV rms |

The density is near 90 nV/rtHz from 30 kHz to 10 MHz at tt and 0.8 V. Two sources carry most of it. The M5/M6 mirror of the winning channel (30 to 56 %) sets Ii, the reference of the loop, so its noise reaches OUT through the degenerated M3 and is not reduced by loop gain. The reference of the level shift in the bias block (27 to 44 %) reaches OUT through the sink on Y and RL, mostly near 10 MHz where the loop gain at YS has fallen to about 14. R3 and R4 of the winning channel add 8 to 9 %. The split comes from the same bench on the schematic at tt, where the devices keep their names.

The rppd resistors of the kit make their thermal noise in `.noise`: the devnoise bench finds 1.000 times 4kTR for an R3 strip (31 kOhm at tt) at every corner, and a fully-on sg13_hv power-down switch gives 1.006 to 1.007 times 4kT Ron.

Runs: noise, noise on the schematic and devnoise with the commands of `make datasheet` at commit 1e1a5dd (build/sheet), whose circuits and benches are those of 9cfa4c4.

## Supply rejection

1 V of AC on VDD alone, with IBIAS from its own rail and VDDD quiet. The table gives |v(OUT)/v(VDD)|.

| corner | 0.8 V, 100 kHz | 1.3 V, 100 kHz | 1.8 V, 100 kHz | 0.8 V, 1 MHz | 1.3 V, 1 MHz | 1.8 V, 1 MHz |
|---|---|---|---|---|---|---|
| tt | -44.2 dB | -42.6 dB | -37.5 dB | -28.7 dB | -30.4 dB | -30.2 dB |
| slow | -44.5 dB | -41.7 dB | -28.2 dB | -27.2 dB | -29.5 dB | -25.9 dB |
| fast | -41.6 dB | -42.0 dB | -39.8 dB | -29.7 dB | -31.2 dB | -31.3 dB |

The least rejection is -25.9 dB at slow, 1.8 V and 1 MHz, so 10 mV of ripple there gives 0.51 mV at OUT. At slow and 1.8 V the rejection at 100 kHz is 13 dB lower than at the other levels, which is the case where M5 keeps only 0.10 V above VDSAT (see the headroom budget).

Run: psrr with the command of `make datasheet` at commit 1e1a5dd (build/sheet/psrr), extracted.

## Outside the ranges

**Inputs.** The range bench sweeps the lowest input from 0 to 2.4 V with the other seven 50 to 350 mV above it. OUT stays within 30 mV of the input from the levels below. Beneath the range OUT stops near 0.5 V, and above it OUT stays below the input (doc/img/range.png).

| corner | OUT follows down to | OUT follows up to |
|---|---|---|
| tt | 0.536 V | 2.109 V |
| slow | 0.533 V | 1.915 V |
| fast | 0.594 V | 2.026 V |

A row outside the range does not disturb the next one. The recovery bench runs the sequencer through six rows: a row at 0.3 V and one at 2.3 V, each followed after power-down by a row in range, and two rows that start at 0.3 V or 2.3 V and move into the range while the macro stays awake. Every row that ends in range gives the static error of its level (4.26, 10.3 and 7.55 mV worst at tt, slow and fast), and the own row range_recovery holds it at 30 mV at every corner.

Runs: range and recovery with the commands of `make datasheet` at commit 1e1a5dd (build/sheet), extracted.

**Logic supply.** VDD and VDDD may come up in either order. While VDDD is absent, vddd_sense holds PD high and PRE low, so the macro rests in power-down without precharge and every latch node is driven. After VDD ramps up with VDDD at 0 V the supply current is given by the row vddd_absent_current. The sense releases once VDDD passes 0.67 V (fast) to 0.81 V (slow), and the level shifters keep power-down until the sequencer drives PD_LV and PRE_LV. While the macro is awake the sense draws 0.65 to 0.81 uA from VDD (doc/notes/logic-supply-absent.md).

**Winner change while awake.** If the inputs move while the macro is awake so that another channel becomes the lowest, OUT follows the old winner until the new one takes over, because the new winner's G must fall from near VDD and its X must climb from OUT to the winner's level through Cc on IB, about 1.4 V at 0.8 V. The handover bench steps the winner 100 mV up so that the runner-up, 50 mV above, takes over, and back 3 us later, at 0.8, 1.3 and 1.8 V. The table gives, on the extracted core, how far OUT still is from the new lowest input 0.3 us after the change at 0.8 V, and when it stays within 4 mV of its final value after the change up and after the change back at each level.

| corner | 0.8 V, 0.3 us after the change | 0.8 V, within 4 mV | 1.3 V, within 4 mV | 1.8 V, within 4 mV |
|---|---|---|---|---|
| tt | 54 and 54 mV | 0.81 and 0.94 us | 0.52 and 0.52 us | 0.26 and 0.26 us |
| slow | 52 and 52 mV | 0.84 and 0.98 us | 0.46 and 0.46 us | 0.19 and 0.18 us |
| fast | 57 and 57 mV | 0.77 and 0.90 us | 0.54 and 0.55 us | 0.32 and 0.32 us |
| ss_cold_bcs | 52 and 52 mV | 0.71 and 0.75 us | 0.35 and 0.35 us | 0.15 and 0.14 us |
| ff_hot_3v0 | 54 and 54 mV | 0.67 and 0.69 us | 0.36 and 0.37 us | 0.16 and 0.15 us |
| ff_hot_wcs | 58 and 58 mV | 0.83 and 1.18 us | 0.72 and 0.73 us | 0.42 and 0.42 us |
| sf_cold | 52 and 52 mV | 0.79 and 0.83 us | 0.40 and 0.40 us | 0.16 and 0.16 us |
| sf_hot | 57 and 57 mV | 0.82 and 1.10 us | 0.64 and 0.65 us | 0.38 and 0.38 us |
| fs_cold | 52 and 52 mV | 0.76 and 0.78 us | 0.40 and 0.40 us | 0.15 and 0.15 us |
| fs_hot | 57 and 57 mV | 0.81 and 1.06 us | 0.63 and 0.64 us | 0.37 and 0.37 us |

For the first 0.3 us after a change at 0.8 V OUT stays one runner-up spacing (52 to 58 mV) away from the new minimum at every corner and crossing. It is within 4 mV of its final value after at most 1.18 us at 0.8 V, 0.73 us at 1.3 V and 0.42 us at 1.8 V, the longest at fast and hot with slow passives (ff_hot_wcs), where the change back at 0.8 V still leaves 58 mV at 1 us. Inputs that change while the macro is awake must therefore be given 1.2 us at the bottom of the range before OUT is sampled. The own row winner_change (150 ns) is not met, and three design changes that were tried are recorded in doc/notes/winner-change.md. In the row-read use, with power-down between rows, the cell precharge sets every G before the winner is chosen and the wake-up time applies.

Run: `signoff sim corners/crossings.toml handover --corner tt,slow,fast,ss_cold_bcs,ff_hot_3v0,ff_hot_wcs,sf_cold,sf_hot,fs_cold,fs_hot -j 6 --out build/fig/handover` at commit 9cfa4c4, the command of `make datasheet` for this bench; the corners are those of the specification and of corners/crossings.toml.

## Changes from the regulated-cascode FVF letter

The regulated-cascode FVF letter (Sections 3 and 4) describes a winner-take-all of regulated-cascode FVF cells on split 1.5 V supplies in a 0.5 um process. Witmin changes it as follows.

| change | reason |
|---|---|
| one 3.0 to 3.6 V supply, inputs 0.8 to 1.8 V | the sensor's analog supply and column range |
| M2 of every cell in one isolated p-well tied to OUT | with the well on VSS, VGS of M2 is 1.29 V at slow, -20 C and G would need 3.09 V from a 3.0 V supply (doc/notes/m2-body-effect.md) |
| one shunt M1 for all cells, driven by a follower diode-OR of the X nodes | a loser's own M1 would see its gate near OUT and sink far more than IB |
| level shift across RL between the followers and M1, its current from a beta multiplier | keeps the winner's X in its window from slow cold to fast hot and for IBIAS from 8 to 12 uA (doc/notes/level-shift-window.md) |
| Cc in series with Rz, across M2 | a loser's Cc is shorted by its triode M2 and does not load OUT, and Rz lifts the phase through the dip of the G resonance |
| CG on G | the loop is third order in G, X and OUT |
| R3, R4 degeneration | Ii spans 1 to 25 uA over 0.8 to 1.8 V instead of decades |
| G clamp from X | keeps G from collapsing at precharge release when the lowest input is low (doc/notes/wake-g-over-discharge.md) |
| power-down and precharge switches, sequencer, supply sense | the macro sleeps between row reads, must wake in 500 ns, and must rest without the logic supply |

### Headroom at 3.0 V, slow, -20 C

The winning input is at 1.8 V. Node voltages come from the operating point of the extracted core (headroom bench) and device parameters from the same point on the schematic (headroom_devices bench), because the devices of the drawn core carry Magic's names. For a PMOS the table gives VSD and VSG, and VTH and VDSAT as magnitudes.

| path | device | I (uA) | VDS (V) | VGS (V) | VTH (V) | VDSAT (V) | VDS - VDSAT (V) |
|---|---|---|---|---|---|---|---|
| G side | M5 | 20.0 | 0.277 | 0.965 | 0.779 | 0.173 | 0.104 |
| G side | M3 | 20.0 | 2.039 | 1.105 | 0.840 | 0.228 | 1.811 |
| G side | R3 | | 0.678 | | | | |
| G side | power-down switch under R3 | 20.0 | 0.007 | 3.000 | 0.736 | | switch |
| input side | M6 | 20.1 | 0.965 | 0.965 | 0.779 | 0.173 | 0.792 |
| input side | M4 | 20.1 | 1.345 | 1.111 | 0.842 | 0.229 | 1.116 |
| input side | R4 | | 0.683 | | | | |
| X side | IB | 25.0 | 0.583 | 0.983 | 0.765 | 0.189 | 0.395 |
| X side | M2 | 25.0 | 0.627 | 0.933 | 0.689 | 0.210 | 0.417 |
| X side | M1 | 201 | 1.790 | 0.868 | 0.700 | 0.170 | 1.619 |
| follower | flag diode of the winner | 40.5 | 0.832 | 0.832 | 0.729 | 0.134 | 0.698 |
| follower | follower of the winner | 40.5 | 0.833 | 1.118 | 0.953 | 0.169 | 0.663 |
| follower | RL | | 0.430 | | | | |
| follower | cascode of the sink on Y | 40.5 | 0.601 | 0.981 | 0.760 | 0.198 | 0.403 |
| follower | sink on Y | 40.5 | 0.267 | 0.998 | 0.664 | 0.264 | 0.003 |
| bias | VBP mirror, lower device | 12.6 | 0.279 | 0.996 | 0.664 | 0.263 | 0.016 |
| bias | IBIAS input, lower device | 10.0 | 0.274 | 0.996 | 0.664 | 0.263 | 0.011 |

G of the winner sits at 2.723 V, so M5 keeps 0.277 V from the 3.0 V supply and 0.10 V above VDSAT. It is the tightest device on the signal path. VGS of M2, with its p-well on OUT, is 0.933 V. X sits at 2.417 V, which leaves 0.40 V to IB and 0.42 V to M2. The follower's drain sits one VSG of the flag diode (0.832 V) below VDD, so the follower keeps 0.833 V of VDS against a VDSAT of 0.169 V. The sink on Y and the lower devices of the bias mirrors run only 3 to 16 mV above VDSAT, because their VDS is VBNC (1.247 V) less the VGS of their cascodes. The sink then carries 40.5 uA against 43.2 uA for its ratio, which the level shift tolerates (the accuracy rows at slow hold at 10.3 mV).

Runs: headroom (extracted) and headroom_devices (schematic) with the commands of `make datasheet` at commit 8014f5f, joined by `python3 -m measure.headroom` into build/sheet/headroom.md.

### Cc against the letter's stability condition

The letter (Section 3) takes the gain-bandwidth as GB = gm1/Cc and asks for 2 GB below the pole at OUT, gm1 gm2 ro2 gm3 ro3/CL, hence Cc > 2 CL/(gm2 ro2 gm3 ro3). The ccletter bench takes gm and 1/gds of the winner's M2 and M3 from the schematic operating point, with CL of 3.5 pF (the 2 pF sampling capacitor and about 1.5 pF of OUT's own).

| corner | gm2 ro2 at 0.8, 1.3, 1.8 V | gm3 ro3 at 0.8, 1.3, 1.8 V | letter's bound | Cc of the cell | phase margin with the cell's Cc | with Cc at the bound |
|---|---|---|---|---|---|---|
| tt | 118, 99, 56 | 274, 242, 231 | 0.54 fF | 1541 fF | 64.1 deg | -29.9 deg |
| slow | 121, 104, 72 | 290, 249, 237 | 0.41 fF | 1694 fF | 62.4 deg | -30.7 deg |
| fast | 116, 93, 35 | 256, 232, 223 | 0.91 fF | 1388 fF | 65.7 deg | -28.3 deg |

With Cc at the bound (a copy of the cell with a 0.8 x 0.8 um cap_cmim, 1.0 to 1.2 fF) the loop is unstable at every corner, and a step at tt oscillates at 0.26 to 0.58 V peak to peak. The chosen Cc lies 1500 to 4100 times above the bound, and the extracted core gives it 56.9, 54.8 and 59.0 deg. The letter's condition does not describe this loop:

- In the letter Cc sets the crossover through GB = gm1/Cc. In Witmin Cc with Rz lies across M2, and the crossover at YS (80 to 130 MHz) is set by gm1 against the load.
- The loop is third order in G, X and OUT, with CG on G and a zero from Rz with Cc. It is stable only if CG gm1/(CL gm3) > 1, a condition that the letter has no term for.
- The resonance of G with OUT takes the phase at YS below -180 deg between about 2 and 13 MHz while |T| is still 26 to 35 dB (doc/notes/loop-conditional.md). The own row loop_conditional keeps that gain at 20 dB or more.
- The follower into YS and RL add poles that the letter's cell does not have.

Cc and Rz were therefore sized against the measured loop gain (doc/notes/loop-phase-margin.md, doc/notes/drawn-core-margins.md).

Runs: ccletter and loop on the schematic with the commands of `make datasheet` at commit 1e1a5dd. The loop with Cc at the bound comes from `make cc-letter` at commit 80ed812, whose schematic cells differ from today's only in the precharge, and was not run again.

### Power-down switches

Every current path opens in power-down. The bias lines are clamped to the rails and the reference input is opened. The M3 and M4 branches are opened at their source by matched switches, so the switch under R3 equals the one under R4. The follower drains are opened by PMOS switches, under the flag diodes, which are pulled to VDD, while every flag's comparator node is cleared and the references' line VBF is clamped to VSS. With the drains on VDD, the follower of a cell whose X sits at OUT after a row at 1.8 V keeps conducting into the pull-down of YS (835 uA at typical in a scratch run, doc/design_review.rst R2). YS and Y are pulled to VSS, and every G and mirror gate is pulled to VDD, so that no node keeps the last row's winner. The power-down rows give the current that remains.

## Model

`model/witmin.va` is compiled by OpenVAF (`make`) and describes the macro for system simulation. OUT follows a smooth minimum of the eight inputs (log-sum-exp with a width of 0.5 mV, far below the 50 mV runner-up gap), plus an offset that is quadratic in that level through the values fitted at 0.8, 1.3 and 1.8 V. A tanh-limited current into an internal capacitor limits the rising and the falling slope, a single pole follows, and the output resistance is in series with OUT.

| parameter | bench figure | tt | slow | fast |
|---|---|---|---|---|
| offset at 0.8 V | offset_low_mv | 4.26 mV | 2.03 mV | 7.57 mV |
| offset at 1.3 V | offset_mid_mv | 2.27 mV | -0.90 mV | 5.76 mV |
| offset at 1.8 V | offset_high_mv | -3.01 mV | -10.26 mV | 1.95 mV |
| rising slew, 20 to 80 % of a 1 V step | rise_v_per_us | 24.8 V/us | 21.3 V/us | 29.2 V/us |
| falling slew | fall_v_per_us | 16.2 V/us | 14.7 V/us | 18.1 V/us |
| time constant of the pole, slowest level | tau_ns | 26.2 ns | 33.9 ns | 21.0 ns |
| output resistance at 100 kHz, largest level | ro_ohm | 0.315 ohm | 0.468 ohm | 1.47 ohm |

The model bench (`signoff sim signoff/witmin.toml model --corner CORNER`) fits these from transistor runs of the extracted core at each corner, then runs the model and the transistors on one row scan of eight rows with the macro held awake. Settled OUT agrees within 0.18 mV at tt, 0.97 mV at slow and 0.09 mV at fast, against the specification's 5 mV at typical. The model holds no mismatch and no power-down or wake-up, and its steps are smoother than those of the transistors, which overshoot.

The long row scan (`make longscan`, doc/longscan.md) runs the model alone over 10,000 seeded rows at tt: the error is 1.68 mV mean and 2.15 mV sigma, from -3.02 to +4.26 mV, with no wrong selection. It was run at commit c1a3d22, whose model parameters at tt differ from those above only in Ro (0.398 against 0.315 ohm), and was not run again.

Runs: `signoff sim signoff/witmin.toml model --corner slow,fast -j 2 --out build/fig/model` at commit b3e50c1 and the extracted run of the tables above at tt at commit 8014f5f, with the same circuits.

## Layout

![Drawn core](img/core.png)

The core, eight channels with Cc and CG and the isolated p-well of the eight M2, is drawn by `layout/core.py` with the kit's PCells and measures 240.4 x 205.9 um. Four channels sit above the spine that holds the p-well of the eight M2, and four mirrored ones below it. M3 and M4, and M5 and M6, are common-centroid with dummies, and R3 and R4 interleave between dummy strips. Cc is centred on the strips, so it covers every strip alike, and the eight CG sit in the spine beside the p-well, over no matched pair. OUT leaves the array at one pad in the middle of the spine, which carries the pin. Every channel's G and X run the same length in the spine, with VSS shields between the rows of different channels and between YS and the switching tracks, and a p+ ring on VSS surrounds the isolated p-well. The kit's DRC finds no error. The bias, shunt, power-down and logic blocks are schematics and are not drawn.

The macro logic, witmin_ctrl with the sequencer and the address encoder, goes through the kit's stock OpenROAD flow (`flow/run.sh`, `make flow`) on a die of 110.4 x 113.4 um at a placement density of 0.7 (0.65 before the mode input, flow/config.mk), with fill and the platform's KLayout DRC (doc/notes/sequencer-fill.md). VINk and FDk leave each channel of the drawn core on Metal4 lanes at the outer edge of its tile, and FDk takes the follower current of channel k to its flag. The flags and flag_bias are schematics.
