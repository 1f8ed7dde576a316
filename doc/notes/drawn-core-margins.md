# Margins lost to the drawn core

The first extracted runs of the finished schematic (IB of 20 uA, M1 of 100u/0.5u, RL of 85 um) missed one row and came close on two others. Each figure is from `signoff sim signoff/witmin.toml BENCH --corner CORNER` on the extracted core.

| figure | schematic | extracted |
|---|---|---|
| wake-up at slow | 453 ns | 503 ns, missed |
| wake-up at typical | 457 ns | 464 ns |
| phase margin at slow, IBIAS 12 uA | 52.6 deg | 50.7 deg |
| Ro at 100 kHz, fast, 0.8 V | 0.65 Ohm | 0.72 Ohm |

## Cause

Extraction adds about 3.9 pF of wiring, most of it on the supply and control lines, but also on OUT, X, G and YS. Wake-up at the bottom of the range is two slews of the winner's X through Cc, from the precharge level down to the input and back out of the undershoot, at IB/Cc. The crossover of the loop at YS is set by gm1 against OUT and moved closer to the poles that the drawn core adds.

## Fix

- IB from 20 to 25 uA, through a VBP leg of 12.5 uA in the bias block, so X slews at about 17 mV/ns. On the extracted core this took wake-up at slow from 503 to 480 ns, but the phase margin at slow fell to 50.0 degrees (46.7 degrees at IBIAS 12 uA).
- M1 from 100u to 50u at the same L. The lower gm1 moves crossover down and gave 55.3 degrees at slow on the extracted core. X of the winner rose by about 30 mV with the higher VGS1.
- With X higher, the G clamp conducted in operation at fast with the lowest input at 0.8 V, and Ro at 100 kHz rose to 9.2 Ohm. RL went from 85 to 75 um, which keeps Ro near 1 Ohm at fast for IBIAS from 8 to 12 uA and costs 7 ns of wake-up at slow.

Scratch runs of the loop bench on the extracted netlist with other knobs, at slow: Cc of 34 or 36 um moved the margin by less than a degree, because crossover is not set by Cc; Cl of 16 um gained 1.3 degrees and Cl of 24 or 28 um lost 1.7 and 3 degrees; IB of 22.5 uA gave 51.7 degrees.

The figures of the final design are in the README.
