# Drain voltages of the maximum array's mirror

The first maximum cell had a plain NMOS mirror of 32u/3u under G and M2 of 24u/1u. Operating points of the scratch maximum-mode deck (lowest to highest input 1.2, 1.5 and 1.8 V, channel 3 the highest) gave OUT minus the highest input of +29, +5 and -6 mV at typical, +34 mV at slow and -15 mV at fast.

## Cause

G sits one VSG of M2 below OUT, so it moves with the input from about 0.33 V at 1.2 V to about 0.9 V at 1.8 V, while M6's drain stays at its own VGS near 0.7 V. The hv NMOS at L of 3 um changes its current by about 6 % a volt, and the error is that fraction of Ii times R3, which is largest at 1.2 V where Ii is. Near 0.3 V M5 is also close to the edge of saturation. Longer M3 and M4 changed nothing. A longer mirror (64u/6u) halved the error but not enough, and a wider M2 raised G at 1.2 V but made 1.8 V worse at fast.

## Fix

- The mirror is cascoded by M7 and M8 on VBNC. Where G is high, M7 holds M5's drain at M6's level. At the bottom of the range M7 runs in triode and costs only its small drop.
- M2 is 24u/0.5u, a W/L of 48 with a quarter of the gate of a 48u/1u device, so G sits higher at 1.2 V without loading OUT.
- The G clamp has its n-well on VDD. With the n-well on G it started to conduct at 1.8 V, fast, where G - X reaches about 0.55 V, and gave -11.8 mV there.

The same decks then gave 4.2, 0.0 and -0.3 mV at typical, 7.2 mV at slow and 1.7 mV at fast, at 1.2 V the largest. With the final mirror of 48u/6u (see `max-mismatch.md`) the accuracy rows of the maximum mode read 3.8 mV at typical on the macro (`signoff sim signoff/witmin.toml accuracy --corner tt` at 1ee9520).
