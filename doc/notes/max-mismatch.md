# Mismatch of the maximum array

With a mirror of 32u/3u the mismatch bench gave a sigma of 6.2 mV at 1.8 V and 8.2 mV at 1.2 V over its 30 seeds (`signoff sim signoff/witmin.toml mismatch --corner tt` at 828e10f), so `max_mismatch_low` missed its 8 mV.

## Cause

The offset is the mirror's relative current error times Ii (R3 + 1/gm3), and with R3 referred to VDD that product is about 1.6 V at 1.2 V. The devices that carry it were found with copies of the project in which the kit's mismatch was switched off (mm_ok=0) on groups of devices, each run with the same 30 seeds:

| devices without mismatch | sigma at 1.8 V | sigma at 1.2 V |
|---|---|---|
| none | 6.2 mV | 8.2 mV |
| M5 to M8 | 1.5 mV | 1.8 mV |
| all but M5 and M6 | 7.2 mV | 9.3 mV |

Doubling the area of M3 and M4 changed nothing, four times the area of R3 and R4 gained 0.2 mV, and twice the mirror's width gained 0.7 mV, because a wider mirror also runs at a higher gm/I. The sample sigma scatters by about 13 % between such runs, since switching mismatch off moves the seeds over the devices.

## Fix

M5 and M6 are 48u/6u: three times the area at a lower gm/I. Sigma fell to 3.4 mV at 1.8 V and 4.5 mV at 1.2 V in a copy of the project, and the mismatch bench of the project gives 3.45 and 4.55 mV (`signoff sim signoff/witmin.toml mismatch --corner tt -j 2` at commit dc80b9c, whose circuits are those of e5c698b). A mirror of 64u/6u gave 3.3 and 4.4 mV, no gain worth its gate. The larger mirror slows the step at 1.8 V and slow, where Ii is smallest, to 109 ns (maxstep at slow), inside the row.
