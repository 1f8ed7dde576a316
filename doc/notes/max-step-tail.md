# Slow tail of the maximum-mode step

With CG of 22 um (0.73 pF), R3 and R4 of 46 kOhm and Cc of 2.2 pF, 0.4 V steps of the highest input settled to 4 mV in 250 to 266 ns at typical, against 150 ns. The error decayed with a single time constant of about 50 ns.

## Cause

A step of the input changes Ii, and the difference charges CG through the transconductance of M3 with R3, about 12.6 uS with 46 kOhm. CG over that is about 58 ns. CG had been raised to keep 20 dB of loop gain through the conditional region of the loop at YSM.

## Fix

R3 and R4 went to 31 kOhm (about 22 uS) and CG back to 13 um (0.25 pF), as in the minimum cell. That took the conditional gain at fast to 16 to 17 dB, so the damping branch on X (see `max-loop-rhp.md`) took over its job: with it the loop has no conditional region at all, and Cc could fall to 1.35 pF. Steps now settle in 55 to 98 ns at typical and 81 to 108 ns at slow (scratch step deck and `maxstep`).
