# Wake-up margin before extraction

Wake-up measured 450 ns at typical against 500 ns, which left little for the capacitance that extraction adds on G, X, YS and OUT. We aimed at 425 ns at every corner on the schematic. The figures below are from scratch runs of `bench/wake.sp` with its post, on the schematic at typical unless a corner is named, in the order they were tried.

| change | wake-up |
|---|---|
| level-shift reference of `doc/notes/level-shift-window.md` | 454 ns |
| VBS driven from VBN in precharge (VBS settled 160 ns earlier, OUT precharged 100 ns before release) | 455 ns |
| CG of 30 um and Cl of 20 um, tried for the loop | 624 ns |
| 80 kOhm in series with CG of 16 um, tried for the loop | 585 ns |
| G clamp of 2u/1u instead of 1u/2u, Rz of 40 um | 412 ns |
| Rz of 34 um: an overshoot of 4.3 mV outlasts the band | 441 ns |
| Rz of 37 um and CG of 13 um | 424 ns, 443 ns at slow |
| RL shorted during precharge, so that OUT starts lower | 433 ns, 474 ns at slow |
| G clamp of 4u/1u, and of 4u/0.5u, at slow | 441 ns, 436 ns |
| RL of 85 um instead of 100 um, for Ro at fast (see below) | 457 ns |
| IB of 25 uA instead of 20 uA, at slow | 424 ns |

Two things cost the time at the bottom of the range. OUT is precharged to the level of the winner's X, about 2.1 V, and falls from there at IB/Cc, about 13 mV/ns. On the way the winner's G is pulled down by M3 until the clamp holds it near X - 1.2 V, and G then climbs back on Ii of about 1 uA while OUT undershoots by 100 to 150 mV.

The stronger clamp gained the most, but with RL of 100 um it conducted in operation at fast with the lowest input at 0.8 V (X - G of 0.74 V) and took Ro at 100 kHz to 17 Ohm against 20. RL of 85 um lowers X at every corner, keeps the clamp off (Ro 0.65 Ohm) and gives back most of the gain. The larger IB slews X faster through Cc, and M1 and RL then changed for the phase margin and Ro of the drawn core (`drawn-core-margins.md`).

The final schematic meets the target: 398 ns at typical, 424 ns at slow and 375 ns at fast. The extracted core takes 445, 480 and 416 ns (runs named in the README), so at slow 20 ns of the row's 500 ns remain.
