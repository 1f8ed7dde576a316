# Fill and DRC of the routed sequencer

The sequencer's die is 93.12 x 94.5 um, with a core of 57.6 x 56.7 um and a 17.5 um ring margin that holds the power ring. The platform's minimal KLayout deck (`sg13g2_minimal.lydrc`, density rules on) checks every density over the whole die, drawn shapes and fill together, so the margin counts as much as the core.

## What the flow runs

The sequencer is filled in three steps, and `flow/run.sh` then checks the filled GDS:

- The free sites of the rows take `sg13g2_decap_4` and `sg13g2_decap_8` besides the plain filler cells (`FILL_CELLS`, the platform's default list).
- `density_fill` in `flow/fill.tcl` fills Metal1 to TopMetal2 over the whole die. Its rules, which `flow/run.sh` writes into the work folder at each run, are the platform's `fill.json` with 2 x 2 and 1 x 1 um shapes added on Metal1 to Metal5 at the platform's spacings (1.2 um to fill, 1.0 um to wiring).
- After `finish`, the kit's `filler.py` runs on `6_final.gds` with `no_metal` and `no_topmetal`, so it adds Activ and GatPoly fill only. The result is `6_filled.gds` in the results folder.
- The deck that the flow's `make drc` uses (`KLAYOUT_DRC_FILE`, read from the flow) runs on `6_filled.gds` with the same arguments and writes `6_filled_drc.lyrdb`. Its items count in `violations`.

The kit's filler fills only inside the holes of the EdgeSeal layer (39/0), and the sequencer has no seal ring. `flow/fill_frame.py` therefore draws a 1 um EdgeSeal frame just outside the die before the filler runs and removes it afterwards, so the fill reaches the die edge and the checked GDS holds no EdgeSeal. It refuses a GDS that already holds EdgeSeal shapes. The environment must name the kit (`PDK=ihp-sg13g2`), because the machine's shell may name another one.

The flow's `drc` target is not used on the filled GDS. Pointed at another GDS, it would first copy the merged GDS over it, since the merge is remade on every call.

## Densities

The "before" column is the previous flow (platform fill rules, no decap cells, no Activ or GatPoly fill). The "after" column is the current flow, as it prints to its log.

| layer | rule | limit | before | after |
|---|---|---|---|---|
| Activ | AFil.g/g1 | 35 to 55 % | 9.5 % | 37.9 % |
| GatPoly | GFil.g | at least 15 % | 8.0 % | 26.3 % |
| Metal1 | M1.j/k | 35 to 60 % | 28.0 % | 39.4 % |
| Metal2 | M2.j/k | 35 to 60 % | 29.4 % | 36.4 % |
| Metal3 | M3.j/k | 35 to 60 % | 33.6 % | 38.0 % |
| Metal4 | M4.j/k | 35 to 60 % | 35.9 % | 42.6 % |
| Metal5 | M5.j/k | 35 to 60 % | 37.9 % | 41.9 % |
| TopMetal1 | TM1.c/d | 25 to 70 % | 39.2 % | 39.2 % |
| TopMetal2 | TM2.c/d | 25 to 70 % | 39.4 % | 39.4 % |

The deck gave 6 errors before (AFil.g/g1, AFil.g2/g3, GFil.g, M1.j/k, M2.j/k, M3.j/k) and gives none now. The 800 um window rules (AFil.g2/g3, M1Fil.h/k to M5Fil.h/k) pass as well. Metal2 has the least room, 1.4 points above its limit.

## How the fill was chosen

We ran the kit's filler in four arrangements before settling on the one above. Densities are over the die.

| layer | kit filler alone | kit filler over density_fill | same, with decap cells | kit metal alone, with decap cells |
|---|---|---|---|---|
| Activ | 32.0 % | 32.0 % | 37.9 % | 37.9 % |
| GatPoly | 21.6 % | 21.6 % | 26.3 % | 26.3 % |
| Metal1 | 23.4 % | 28.0 % | 37.7 % | 33.1 % |
| Metal2 | 30.0 % | 32.4 % | 32.4 % | 30.0 % |
| Metal3 | 25.2 % | 34.0 % | 34.0 % | 25.2 % |
| Metal4 | 30.8 % | 36.8 % | 36.8 % | 30.8 % |
| Metal5 | 29.9 % | 38.2 % | 38.2 % | 29.9 % |

- The kit's metal filler cannot do the job alone. It places squares on a fixed raster (3.5 um and 1 um squares at 5 um and 2.5 um on Metal1), which rarely fits between the Metal1 rails that run from the rows into the margin, and it leaves Metal1 to Metal5 below 35 %.
- Neither filler places any Activ or Metal1 in the core. The kit's Activ squares (3.4 um, kept 1.0 um from every NWell edge and 0.42 um from Activ) find no place in the rows, and the platform's metal shapes keep 1.0 um from the rails. The decap cells bring the core's Activ from 821 to 1337 um^2 and its Metal1 from 578 to 1429 um^2.
- The kit's metal fill over `density_fill` was clean in the maximal deck. Over the platform's shapes it added 3.0 points on Metal2 and less than one point on the other layers, and Metal2 and Metal3 still missed 35 %. The smaller shapes cure that, and over them the kit's metal fill adds less than one point on any layer. `density_fill` alone meets every metal rule, so the kit's metal fill is left off and each metal layer carries one kind of fill.

## Checks

The maximal deck (`sg13g2_maximal.lydrc`) was run once outside the flow on `6_filled.gds`. It reported no error, including the filler width and space rules (AFil.a to AFil.e, GFil.a to GFil.f, M1Fil.a1 to M5Fil.d, TM1Fil, TM2Fil), and took 47 s. The flow does not run it.

`measure/flow.py` reads `6_filled_drc.lyrdb` only, never a `6_drc.lyrdb` of the unfilled GDS. A report whose categories lack any of the 15 density rules fails, so a run with `densityRules=false` cannot pass as clean.

The slacks did not change (15.0774 ns setup, 0.1401 ns hold). The bench took 70 s and 83 s in two runs, against 67 s before. ORFS took 57 to 69 s of that, the filler 7 to 8 s and the minimal deck 4 s. Run: `signoff sim signoff/witmin.toml flow --out build/sim_flow`.

## With the address encoder

The flow now takes `witmin_ctrl`, which holds the winner-address encoder beside the sequencer. Its cells take 2586 um^2 after synthesis, against 670 um^2 for the sequencer alone, and the die grows to 110.4 x 113.4 um around a core of 74.88 x 75.6 um. The figures in the sections above are those of the sequencer alone.

The core's wiring keeps the fill off most of the core, and with the rules above Metal2 and Metal3 fell below 35 %. We tried the following changes one at a time on a first core of 72.96 x 71.82 um (19 rows, die 108.48 x 109.62 um). Densities are over the die.

| change to the rules above | Metal2 | Metal3 |
|---|---|---|
| none | 28.0 % | 30.6 % |
| Metal2 and Metal3 at 0.7 routing adjustment in global routing | 28.2 % | 31.7 % |
| placement density 0.7 | 29.6 % | 31.9 % |
| 5 x 5 um shapes first on Metal2 and Metal3 | 31.4 % | 37.1 % |
| same, with 2 x 5 and 1 x 5 um shapes on Metal2 | 32.1 % | 37.1 % |
| 0.6 um from fill to wiring on Metal2 and Metal3 | 31.1 % | 33.7 % |
| 0.8 um between fill shapes on Metal2 and Metal3 | 34.1 % | 37.5 % |
| 0.6 um between fill shapes on Metal2 and Metal3 | 37.3 % | 42.1 % |

- In the run with the routing adjustment, the 1.0 um keep-out around the Metal2 wiring covered 63 % of the core, and the fill there reached 12 %. The margin fills to 36 %, or 41 % with the 5 x 5 um shapes, so no margin of a sensible width lifts Metal2 to 35 %.
- The routing adjustment moved little wiring off Metal2 (445 to 420 um^2 drawn), and closer cells gain less than two points.
- The flow keeps 0.6 um between fill shapes on Metal2 and Metal3, where the deck allows 0.42 um (M2Fil.b, M3Fil.b), and keeps the platform's 1.0 um to wiring.

On the final core Metal2 is at 38.3 % and Metal3 at 43.1 %, and the minimal deck reports no error. The maximal deck, run once outside the flow on `6_filled.gds`, reported no error either and took 49 s.

The encoder now compares three synchronised flag samples and counts the edges since ready, which adds eleven flops. Its cells take 3358 um^2 after synthesis and 3836 um^2 at the finish, so at the old density of 0.5 the placer raised its target to 0.63 by itself. The configuration now sets 0.65. On the same die the flow gives 14.8 ns of setup slack, 0.115 ns of hold slack and no violation (`flow/run.sh`, run once at commit e16e22e and again as the flow bench of the extracted run at commit 8014f5f).

## With the maximum-select mode

The mode adds three flops to the sequencer (its first synchroniser stage and the power-down flops of the two arrays). The cells take 3513 um^2 after synthesis and 4053 um^2 at the finish. At the old density of 0.65 the placer raised its target to 0.68 by itself, so the configuration now sets 0.7. On the same die the flow gives 14.26 ns of setup slack, 0.115 ns of hold slack and no violation (`signoff sim signoff/witmin.toml flow`).

Metal2 is now at 35.9 %, 0.9 points above its limit, against 38.3 % with the encoder alone. A run at 0.65 gave 35.8 %, so the placement density does not set it. The next growth of the logic should be checked against M2.j/k first.

## Open points

- The fill reaches the die edge, as the metal fill did before (`space_to_outline` 0). Where the sequencer is placed, the shapes around it must keep the fill spacings from its edge (0.42 um for Activ and metal fill, 1.1 um for GatPoly fill).
- LVS of the sequencer with its decap cells was not run.
