# Witmin datasheet

Witmin drives the lowest of eight inputs onto a 2 pF sampling capacitor. It is built on sg13_hv devices of IHP SG13G2 and runs from 3.0 to 3.6 V over -20 to 85 C. The table of results, with the run behind each figure, is in the README, extracted and schematic. Figures here come from the schematic at commit 92c07c4, before the core was drawn and before the changes of the schematic review (doc/design_review.rst, S1 to S7), and those on power-down and the logic supply from the commit that adds vddd_sense. They are not current where the README differs.

## Pins

| pin | direction | level | note |
|---|---|---|---|
| VIN0..VIN7 | in | 0.8 to 1.8 V | column outputs |
| OUT | out | 0.8 to 1.8 V | lowest input, into the 2 pF ADC sampling capacitor |
| IBIAS | in | 10 uA, 8 to 12 uA | reference current sunk by the macro, opened in power-down |
| PD_LV, PRE_LV | in | 1.2 V logic | power-down and precharge from the wake-up sequencer |
| VDD | supply | 3.0 to 3.6 V | |
| VDDD | supply | 1.08 to 1.32 V | input side of the two level shifters and gate of the supply sense, may be absent while VDD is up |
| VSS | supply | 0 V | |

## Operation

After power-up the sequencer holds PD high. When en rises it is synchronised in two flops of the 50 MHz clock, PD falls and PRE rises together, PRE is held for ten cycles and then ready rises. During precharge every G is held at VDD, every mirror gate is pulled down by a 5 uA sink, and the bias comes up from IBIAS. OUT settles near 2.2 V, above every input. At the release of PRE the channel with the lowest input takes over and OUT falls to it.

![Wake-up at typical](img/wake_tt.png)

The first row wakes to 1.8 V. The second and third rows wake to 0.8 V on channels that lost the row before. At each wake-up OUT first dips while the bias lines come up, then rises to the precharge level.

## Changes from the regulated-cascode FVF letter

The letter (Sections 3 and 4) describes a winner-take-all of regulated-cascode FVF cells on split 1.5 V supplies in a 0.5 um process. Witmin changes it as follows.

| change | reason |
|---|---|
| one 3.0 to 3.6 V supply, inputs 0.8 to 1.8 V | the sensor's analog supply and column range |
| M2 of every cell in one isolated p-well tied to OUT | with the well on VSS, VGS of M2 is 1.29 V at slow, -20 C and G would need 3.09 V from a 3.0 V supply (doc/notes/m2-body-effect.md) |
| one shunt M1 for all cells, driven by a follower diode-OR of the X nodes | a loser's own M1 would see its gate near OUT and sink far more than IB |
| 0.6 V level shift by rppd between the followers and M1, with M1's source on VSS | keeps the winner's X in its window from slow cold to fast hot without degenerating M1 |
| Cc in series with Rz, across M2 | a loser's Cc is shorted by its triode M2 and does not load OUT. Rz flattens the M2 path above its zero |
| CG on G | the loop is third order in G, X and OUT |
| R3, R4 degeneration | Ii spans 1 to 25 uA over 0.8 to 1.8 V instead of decades |
| G clamp from X | keeps G from collapsing at precharge release when the lowest input is low (doc/notes/wake-g-over-discharge.md) |
| power-down and precharge switches, sequencer | the macro sleeps between row reads and must wake in 500 ns |

## Headroom at 3.0 V, slow, -20 C

With the lowest input at 1.8 V the operating point at slow gives G of the winner at 2.69 V, so M5 keeps 0.31 V from the 3.0 V supply. VGS of M2 is 0.90 V with its well on OUT. X of the winner sits at 2.60 V, which leaves 0.40 V across the IB source, and 0.8 V above OUT for M2.

## Compensation

The letter asks for Cc > 2 CL/(gm2 ro2 gm3 ro3). With the device gains at typical (gm2 ro2 near 104, gm3 ro3 near 241) and CL of 3.5 pF this gives under 1 fF, and it ignores node G. We sized Cc and Rz against the measured loop gain instead. A first cut with Cc of 1 pF and no Rz gave 21 to 26 degrees (doc/notes/loop-phase-margin.md). The cell now has Cc of 1.5 pF with 3.4 kOhm in series, CG of 0.2 pF and M2 of 8u/1u in moderate inversion.

![Loop gain at typical](img/loop_tt.png)

The phase dips below -180 degrees between about 3 and 10 MHz while the gain is still near 40 dB. The loop is conditionally stable there, as the plan expects, and the wake and scan benches print the ripple of OUT to show that no limit cycle remains after each wake-up.

## Output resistance

At typical one regulated-cascode channel has 0.61 ohm at 100 kHz, and a conventional FVF, an rgc_cell whose G is held by a fixed source, has 32.2 ohm, a ratio of 53 (`roconv` bench, at the commit that builds the conventional FVF from rgc_cell). The whole macro with its shared M1 at 160 uA has 0.13 to 0.18 ohm over 0.8 to 1.8 V.

## Power-down

Every current path opens in power-down: the bias lines are clamped to the rails, the reference input is opened, the M3 and M4 branches are opened at their source by matched switches, the follower drains are opened by PMOS switches, YS and Y are pulled to VSS and every G and mirror gate is pulled to VDD. The supply current in power-down, taken 2 to 3 us after a row that left OUT at 1.8 V, is 11.5 nA at typical and 18.6 nA at fast, 85 C.

## Logic supply absent

VDD and VDDD may come up in either order. While VDDD is absent, the supply sense holds PD high and PRE low, so the macro rests in power-down without precharge and every node is driven. After VDD ramps up with VDDD at 0 V the supply current is 0.41 nA at typical, 0.31 nA at slow and 5.5 nA at fast. The sense releases once VDDD passes 0.67 to 0.81 V, and the level shifters keep power-down until the sequencer drives PD_LV and PRE_LV. While the macro is awake the sense draws 0.65 to 0.81 uA from VDD, and in power-down only leakage (doc/notes/logic-supply-absent.md).

Curves are generated by doc/plots.py from the typical runs of `make typical` (`make plots`).
