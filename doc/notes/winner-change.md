# Winner change while awake

The change bench (`bench/change.sp`) steps the winner, channel 3, 100 mV up so that the runner-up, channel 4 at 50 mV above, takes over, and later steps it back down. It does this at 0.8 V and at 1.8 V in one transient, with 600 ns between edges. Row winner_change holds OUT within 4 mV of final in at most 150 ns after each edge. The figures below come from `signoff sim signoff/witmin.toml change --corner tt,slow,fast` on the schematic, at the commit that adds the bench.

| corner | 0.8 V, up | 0.8 V, down | 1.8 V, up | 1.8 V, down |
|---|---|---|---|---|
| tt | handover after 580 ns, not settled at the next edge | starts from the wrong level | 210 ns | 237 ns |
| slow | no handover within 590 ns | starts from the wrong level | 177 ns | 202 ns |
| fast | handover after 500 ns, OUT 150 mV below the runner-up at the next edge | starts from the wrong level | 269 ns | 238 ns |

The post fails each run, so the row has no value at any corner and stands in `signoff/pending`.

## Waveform

- After the step up at 0.8 V, OUT first follows the old winner up to 0.9 V. The runner-up has lost since wake-up, and its G sits near the top (3.05 V at tt, 2.9 V at slow). G then falls at about 3 V/us at tt and 2.5 V/us at slow, and the runner-up's M2 takes over once G is near 1.4 V.
- At the handover OUT falls through the new level and undershoots. At 0.8 V the dip is 100 to 155 mV below the new winner, at 1.8 V it is 20 to 90 mV, and OUT settles 30 to 80 ns after the dip.
- The step back down repeats this, because channel 3 has lost for 600 ns and its own G has risen in that time.
- At 1.8 V the losing G starts closer to its working level, so the handover takes 100 to 150 ns and OUT settles in 180 to 270 ns.

## Consequence

After a winner change at the bottom of the range, OUT can stay at the old winner's new level, one runner-up spacing or more above the true minimum, for over 500 ns. The step bench does not show this, because its winner never loses, and neither does the wake bench, because precharge sets every G before the winner is chosen.

## Attempts

Each attempt is kept here with its run until the row is met. Figures are from the scratch runs of `bench/change.sp` with its post, on the schematic at typical, after the level-shift reference and compensation changes of `doc/notes/level-shift-window.md` and `doc/notes/loop-conditional.md`.

1. A diode-connected NMOS (2u/1u) from G to X in each cell, so that a losing G is held one threshold above its own X, which sits near OUT, instead of at VDD. Every edge then settles: 296 ns and 306 ns at 0.8 V, 183 ns and 192 ns at 1.8 V, and wake-up stayed at 457 ns. The runner-up's G now waits only about 70 mV above its working level, but the new winner's X still has to climb from OUT to the winner's level, about 1.4 V at 0.8 V, and Cc of 1.5 pF across M2 lets it rise only at IB/Cc, about 13 mV/ns. That slew alone takes about 105 ns, and OUT undershoots by about 100 mV while the old winner's M2 turns back on. The diode is not in the cells yet, because it also changes the precharge and power-down states (G pulled up into X) and it does not meet the row on its own.

The analysis points at the slew of X through Cc at the bottom of the range. The next attempts are a clamp that holds a losing X near the winner's level, and a slew boost of IB while a cell's X is far below the diode-OR level.
