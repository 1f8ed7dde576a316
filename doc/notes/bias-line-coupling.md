# Bias line beside YS in the drawn core

The first extraction of the core gave a phase margin of 418 degrees at YS at every corner, and no conditional region. The phase of |T| rose from 0 at 1 kHz to about +240 degrees at crossover, while the magnitude fell as with a pole near 70 kHz: the opened loop had a pole in the right half-plane. The transient benches on the same netlist settled, so the closed loop was stable and the Bode reading was meaningless.

## Cause

The VBN track of each channel ran as the last of its lower tracks, 0.5 um from the YS strap of the spine, over the full width of the core: 22 fF from YS to VBN. With the loop opened at YS, the followers drive YS alone, and YS raises VBN through that capacitance. VBN sets the VBP leg of the bias, so IB of every cell rises and lifts X, which the followers pass on to YS. At the winner's X, whose resistance is near 100 MOhm, this path is a negative conductance larger than the node's own, and the dominant pole moves into the right half-plane. Removing that one capacitance from the extracted netlist (a scratch run) gave 56 degrees, and removing any other group of capacitances did not.

## Fix

- The lower tracks of each channel are now OUT, VIN, X, PDB, VBN, PRE, so VBN lies between two logic lines that are static in operation and PRE faces YS. YS to VBN is 0.7 fF, and the loop at typical reads 56 degrees with 28.9 dB through the conditional region, on the extracted core.
- The loop post now refuses a phase above 0 at crossover instead of printing a margin above 180 degrees.

No bias line may run beside X or YS: coupled to VBN either one feeds IB back into X with the wrong sign. VBP beside X would act the other way.
