# Local loop and conditional stability

The loop bench breaks the loop at YS. Every path of the cell's feedback also runs through the winner's G (OUT to M3, G, M2 and back to OUT through M2's source, and on through X, the follower and M1), so a second bench, `loopg`, breaks it at G between the drains of M3 and M5 (GS, a port of rgc_cell that the core joins to G) and the gate side of M2, with YS closed. It rebuilds the core from its channels, so it runs on the schematic cells even once the core is drawn.

## Conditional region at YS

At YS the phase lies below -180 degrees from about 2 MHz to 9 to 13 MHz, and comes back above it while |T| is still high. The cause is the local resonance of G with OUT: with X as the dominant node, the path from OUT to X has a complex pole pair near sqrt(gm2 gm3eff / (CG COUT)), with a damping of about 0.5 sqrt(gm2 CG / (gm3eff COUT)), and a zero at gm3eff/CG. It is least damped at fast, where R3 is low and gm3eff high. Where the phase comes back up, |T| was 21 to 24 dB at typical and 18.1 dB at fast with the lowest input at 1.3 V (loop runs of 86b916b).

Scratch runs of the loop bench at fast, on the schematic, each with the change named (PM at crossover, lowest |T| where the phase returns above -180):

| change | PM | |T| at the upper crossing |
|---|---|---|
| after the level-shift reference, Cc 1.5 pF, Rz 26 um, CG 11.5 um, Cl 12 um | 53.7 deg | 19.2 dB |
| Cl 20 um (0.6 pF bypass of RL) | 63.5 deg | 20.2 dB |
| CG 16 um | 55.3 deg | 24.6 dB |
| CG 30 um and Cl 20 um: no conditional region | 65.1 deg | none |
| 80 kOhm in series with CG of 16 um: no conditional region | 44.6 deg | none |
| Rz 40 um and Cl 20 um | 60.1 deg | 23.5 dB |
| M2 of 32u/1u | 51.2 deg | 18.4 dB |

The two ways that remove the region both slow G. CG of 30 um took step settling at typical to 361 ns and wake-up to 624 ns, and the series resistor gave 221 ns and 585 ns. We therefore keep the region and hold the gain through it instead: Cl of 20 um, Rz of 37 um (4.8 kOhm) and CG of 13 um (0.25 pF). The loop post prints |T| at each -180 degree crossing below crossover (`cond_gain_*_db`), and the own row `loop_conditional` holds the lowest at 20 dB or more at every corner. A loss of loop gain by that factor, while gm1 builds up at wake-up or while two cells share OUT at a winner change, then adds no crossover.

## Local loop

At G the loop has a single crossover near 6 to 11 MHz and no conditional region. Its phase margin (own rows `local_loop` and `local_loop_ibias`) is the lowest at fast with IBIAS at 8 uA, 61.7 degrees.

With the final sizes (IB of 25 uA, M1 of 50u, RL of 75 um) the lowest |T| through the region is 26.2 dB at fast on the extracted core, and the phase margin at YS 55.1 degrees at slow (52.3 degrees with IBIAS at 12 uA).
