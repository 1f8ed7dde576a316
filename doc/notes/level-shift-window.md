# Level shift against the reference current

With IBIAS at 8 uA instead of 10, the accuracy bench gave -47.8 mV at fast with the lowest input at 1.8 V, against 30 mV. At 12 uA the error held, but only just.

## Cause

The winner's X sits where M1 sinks the eight IB currents: X = VGS1 + I(RL) RL + VGS(follower). Nothing in that sum refers to OUT, so X is the same at every input level, and it must stay inside a window. At the top of the input range it must be at least about 0.15 V above OUT (1.8 V) to keep M2 saturated. At the bottom it must stay below the level where the G clamp starts to conduct (X - G of about 1.1 V at slow, -20 C) and below VDD less the headroom of IB.

The shift across RL came from a copy of IBIAS, so it moved by 20 % with IBIAS, on top of the spread of the two gate-source voltages over the corners. Operating points of the accuracy deck (lowest input on channel 3, `signoff sim ... accuracy --at ibias=...` and op runs of the same deck):

| case | X of the winner | X - OUT at 1.8 V | VDD - X |
|---|---|---|---|
| fast, 8 uA | 1.77 V | 0.015 V, M2 in triode | 1.83 V |
| fast, 10 uA | 2.08 V | 0.28 V | 1.52 V |
| slow, 12 uA | 2.79 V | 1.00 V | 0.21 V |

Between fast at 8 uA and slow at 12 uA, X moved by 1.0 V, while the window is about 0.8 V wide at 3.0 V. A longer RL only moved the failure to slow at 12 uA (RL of 140 um: 2.3 mV at fast, 8 uA but 57 mV at slow, 12 uA, 0.8 V, through the clamp). A wider IB did not help, because the clamp, not IB, limited the top of the window.

## Fix

The sink under RL now takes its gate line VBS from a beta multiplier in the bias block (xr1 and xr2 of 4u/2u and 16u/2u, 14 kOhm of rppd). Its current is set by the resistor and the mobility, not by IBIAS: 9.6 uA at slow, 12 uA at typical and 15 uA at fast, four times that in the sink. The shift is then the product of a resistor ratio and a term that rises when hot and with low resistors, which is where the follower and M1 need the most. A 1 uA start-up current from VBP removes the zero-current state, and in precharge VBN drives VBS through a switch in pd_pre, because the 1 uA alone needed about 300 ns to charge the gate line. RL went from 120 to 100 um with the reference, then to 85 um and finally to 75 um. At 100 um the window was wider still, but at fast with the lowest input at 0.8 V, X - G reached 0.74 V, the G clamp conducted and Ro at 100 kHz rose to 17 Ohm.

With the same op decks on the final schematic (RL of 75 um, IB of 25 uA and M1 of 50u, see `drawn-core-margins.md`):

| case | X - OUT | VDD - X | error |
|---|---|---|---|
| fast, 8 uA, lowest input 1.8 V | 0.35 V | 1.45 V | 2.2 mV |
| slow, 12 uA, lowest input 0.8 V | 1.67 V | 0.53 V | 1.9 mV |
| slow, 12 uA, lowest input 1.8 V | 0.66 V | 0.56 V | -11.3 mV |

An ideal IBIAS-independent current (a behavioural source, scratch runs only) gave nearly the same window, so the temperature term of the reference is a bonus rather than the fix. The own rows `accuracy_ibias`, `phase_margin_ibias` and `local_loop_ibias` run the accuracy and both loop benches with IBIAS at 8 and 12 uA at every corner.
