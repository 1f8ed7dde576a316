# Logic supply absent

VDD and the 1.2 V logic supply VDDD of the sensor come up in either order. With VDD up and VDDD at 0 V, the `novddd` bench (VDD ramped from 0 V in 10 us, PD_LV and PRE_LV at 0 V through 1 kOhm) found PD and PRE both high, so power-down and precharge were asserted together, and the macro drew far more than in power-down:

| corner | VDD current, VDDD at 0 V | power-down current, VDDD present (`pdcurrent`) |
|---|---|---|
| slow, -20 C, 3.0 V | 123 uA | 9.7 nA |
| typical | 207 uA | 11.5 nA |
| fast, 85 C, 3.6 V | 118 uA | 18.4 nA |

## Cause

The latch pull-downs of each level shifter are gated from the VDDD side (IN and INB of the input inverter), so both are off without VDDD and nothing sets the latch. The two weak PMOS and the leakage of the wide pull-downs left N1 at 1.43 V at typical with N2 at VDD. The first buffer on the N1 side of each shifter then conducts from rail to rail. The two level shifters alone, run with the same ramp, draw the whole 207 uA at typical.

## Fix

A new block, vddd_sense, drives VDDD_OFF high while VDDD is absent. Each level shifter gets two 1u/0.45u NMOS on its latch nodes, SET on N1 (forces OUT high) and CLEAR on N2 (forces OUT low). VDDD_OFF drives SET of the PD shifter and CLEAR of the PRE shifter, and the unused gate of each pair is tied to VSS. Without VDDD the macro therefore rests in its normal power-down state with precharge off, and every latch node is driven.

The sense node of vddd_sense is pulled down by an NMOS gated by VDDD (1u/2u, about 5 uA at 1.08 V and -20 C). It is pulled up through one long PMOS (0.3u/40u, 0.6 to 0.8 uA) by two switches in parallel:

- a keeper gated by the inverted sense node, which holds the node high once VDDD_OFF is asserted
- a switch gated by PD, which pulls up only while the macro is awake

A 24 fF cap_cmim from the sense node to VDD makes the node follow a VDD ramp, so VDDD_OFF starts high when VDD arrives first. Two inverters buffer the node.

| state | sense node | VDDD_OFF | current from VDD in vddd_sense |
|---|---|---|---|
| VDDD present, power-down | low | low | leakage, 1 pA at typical, 0.16 nA at fast |
| VDDD present, awake | low | low | 0.65 to 0.81 uA through the long PMOS |
| VDDD absent | high | high | leakage |

When VDDD returns, the sense NMOS overcomes the keeper once VDDD passes 0.67 V (fast) to 0.81 V (slow), and VDDD_OFF falls. The latches keep PD high and PRE low until the sequencer drives PD_LV and PRE_LV, and its reset gives the same state, so nothing moves at the release.

## Results

Runs: `signoff sim signoff/witmin.toml novddd --corner CORNER`, and `pdcurrent`, `wake`, `loop` and `roconv` at the corners named.

| figure | slow | typical | fast |
|---|---|---|---|
| `novddd` VDD current | 0.31 nA | 0.41 nA | 5.5 nA |
| `novddd` VDD - PD | 0 V | 0 V | 0 V |
| `novddd` PRE | 4 pV | 0.9 nV | 89 nV |
| `pdcurrent` power-down current | 9.7 nA | 11.5 nA | 18.6 nA |

The `novddd` current is still falling at the end of the run while leakage charges the high-impedance nodes of power-down. After 1 ms it is 0.1 nA at typical and 5.3 nA at fast. The active current in `pdcurrent` grows by 0.8 uA at fast, which is the awake pull-up. The `wake` bench gives 421.8 ns at slow, as before, and `loop` (55.8 deg) and `roconv` (52.9) at typical are unchanged.

## Other cases

These were run on vddd_sense with the two level shifters alone, with 200 fF on each output. The decks are not kept in the repository.

- VDD ramps of 100 ns, 1 us, 10 us and 1 ms with VDDD at 0 V end with PD high and PRE low at every corner. The inverted sense node rises to 0.41 V at most. Without the cap_cmim it reached 1.6 V on the 100 ns ramp at fast, near half of VDD, so the cap is kept for margin.
- VDDD lost in 1 us while the macro is awake raises VDDD_OFF and PD within 0.6 us.
- VDDD lost during power-down leaves the shifters already in the safe state, with the low latch node held only by leakage. VDDD_OFF follows by the leakage of the two switches after 0.34 ms at fast, 92 ms at typical and about 6 s at slow.
- The delays from PD_LV to PD and PDB grow by 2 to 19 ps at every corner. The longest is PDB rising at slow, 1.65 ns against 1.63 ns before.
