# Loop of the maximum array

The first loop runs at YSM gave a phase that rose from 0 at low frequency to about +240 degrees at crossover, and the loop post refused it. The phase rose with falling magnitude through 1 to 3 MHz, so the opened loop held a pole pair in the right half-plane.

## Cause

The pair is the resonance of G with OUT that the minimum mode also has (`loop-conditional.md`). Three things took its damping away in the maximum cell:

- The followers' n-wells sat on YS. In the seven losers, X follows OUT through the triode M2, and the follower's gate capacitance to its n-well then fed OUT into YS. A copy of the loop bench with only the winner and one loser, and the loser's follower removed, was stable; with the follower replaced by 70 fF from X to YS it was not. With the n-wells on VDD the pair moved to the left half-plane.
- The OUT node of the minimum array is damped by the drain conductance of its NMOS shunt, about 39 uS. The PMOS shunt has about 7 uS.
- X sits near 0.6 V, where a plain IB sink conducts about 1.6 uS.

With the n-wells on VDD the loop was stable, but its phase dipped below -180 degrees from about 2 to 10 MHz, with only 16 to 22 dB of gain where it came back at fast.

## Fix

- Follower n-wells on VDD, and the replica of the follower in the level-shift reference likewise.
- IB cascoded on VBNC.
- A lossy branch on X while the array is awake: 65 kOhm and 1 pF to VSS. Capacitance alone on X removed the right half-plane pair only from 0.1 pF up and cost phase at crossover. The series resistor makes it a damping conductance near the resonance.

Scratch loop runs with these changes gave 58 to 64 degrees at the three corners and levels, with no conditional region, so the row `max_loop_conditional` holds the count of -180 degree crossings below crossover at 0. The branch hangs on X through a switch that opens in power-down, because a sleeping maximum array keeps M2 in triode and would otherwise put 1 pF of it on OUT for each cell in the minimum mode.

Pulling G up in power-down instead, so that M2 is off while the array sleeps, left X without a DC path. The operating points of the minimum mode then failed gmin and source stepping and fell back to a transient operating point that failed too, so G is pulled down in power-down as in the first cell.
