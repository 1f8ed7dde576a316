Design review of the Witmin plan
================================

The plan went through a design review before design work, in which concrete cases
were worked by hand from the kit's process specification. A second reading of the plan
added two cases (R1, R2), and a review of the finished schematic seven more (S1 to S7).
The plan's part beyond the specification and the drawn core were reviewed once every row
was met (B1 to B5, L1 to L5).
These tables keep each failing case, its fix and the run that covers it. The fixes of D and
R cases were measured on the schematic at the typical corner unless a corner is named. What
is not met is listed in ``signoff/pending``.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - D1
     - A level shift taken by degenerating M1 cuts gm1 to about 0.3 mS. Phase margin
       then needs several pF of Cc, and falling steps and wake-up slew far too slowly.
     - M1's source is on VSS. The shift comes from RL between YS and M1's gate, carrying
       the 40 uA of the sink on Y, with a cap_cmim bypass.
     - ``loop`` (levels 0.8, 1.3, 1.8 V) and ``step`` (both edges at 0.8 to 1.2 V and
       1.4 to 1.8 V), every corner; ``wake``.
   * - D2
     - The letter's condition Cc > 2 CL/(gm2 ro2 gm3 ro3) gives tens of fF, and the loop
       would oscillate.
     - Cc and CG are sized against the measured loop gain. The first cut (Cc 1 pF, no
       series resistor) measured 21 to 26 degrees. The cell now has M2 in moderate
       inversion, Cc of 1.5 pF with 3.4 kOhm in series, and a 40 uA sink, see
       doc/notes/loop-phase-margin.md. Rz is now 4.8 kOhm and Cl 0.6 pF (S3).
     - ``loop`` at every corner. The datasheet sets the letter's bound (0.4 to 0.9 fF)
       beside the chosen Cc; with Cc at the bound the loop oscillates at every corner
       (``ccletter``, ``make cc-letter``).
   * - D3
     - A G left at VDD or 0 V from the last row makes the next winner wake in close to
       1 us.
     - Every G is pulled to VDD in power-down and in the cell precharge (the first three
       of the ten precharge cycles), so OUT starts above every input and the winner's G
       is discharged by M3.
     - ``wake`` (three rows, each winner lost the row before) and ``scan`` (eight rows
       with power-down between them).
   * - D4
     - At 0.8 V, fast, 3.6 V the drain-voltage differences of M3/M4 and M5/M6 add 31 to
       43 mV of error.
     - M3 and M4 have L of 2 um, the mirror L of 2.5 um.
     - ``accuracy`` at 0.8, 1.3 and 1.8 V on every channel, every corner.
   * - D5
     - No mirror size gives both 0.47 % matching and a pole above 10 MHz at 1 uA.
     - Mirror of 160 um2 a device. The mirror gate is precharged in precharge (see D7).
       A standing current was not needed at typical.
     - ``mismatch`` (30 seeds) and ``step`` at 0.8 V. The step at 0.8 V, slow, -20 C
       is run by CI and its figure is in the table of results.

Moderate findings
-----------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - D6
     - OUT carries 3.3 to 3.7 pF, not 2 pF.
     - Budgets use 3.5 pF. The schematics carry the isolated well (isolbox) and wire
       loads on OUT, YS, Y, X and G.
     - Every bench. The extracted core replaces the estimates once drawn.
   * - D7
     - The M5/M6 gate starts from VDD at wake-up and needs about 210 ns at 1 uA.
     - In the cell precharge a 5 uA sink (a copy of half the bias diode) pulls each mirror
       gate down to the level of Ii plus 5 uA, so that at release M6 only has to charge it
       up. This replaces the plan's shared VPM line, whose 6 pF of mirror gates could
       not be driven in 200 ns from a replica.
     - ``wake`` with the lowest input at 0.8 V, every corner.
   * - D8
     - The loop is conditionally stable while gm1 is small during wake-up.
     - CG of 0.2 pF on G, and the wake and scan benches print the ripple of OUT over
       the last 100 ns.
     - ``wake`` and ``scan`` (``ripple_mv``).
   * - D9
     - A 7 mV mismatch budget fails one run in eight.
     - Budget of 6 mV.
     - ``mismatch``.
   * - D10
     - One constant offset cannot make the model agree within 5 mV.
     - The model's offset is a quadratic through the offsets that the model bench measures
       at 0.8, 1.3 and 1.8 V.
     - ``model`` bench (rows model_agreement and model_offset, typical, core extracted).
   * - D11
     - The wake budget holds only if pd and pre come straight from the synchroniser.
     - pd and pre are decoded from the second synchroniser flop, and cell_pre comes from a
       flop set on the same edge.
     - ``seqbench`` checks that pd falls within two clock cycles of en and that cell_pre
       rises with pre and is high for three cycles; ``wake``.
   * - D12
     - The X window fails at fast, 85 C, 3.0 V with too small a shift.
     - RL carries the current of the level-shift reference (S6), 0.46 V of shift at typical.
     - ``accuracy`` and ``ro`` at ff, 85 C, 3.0 V in doc/crossings.md (S7).

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - R1
     - With the lowest input at 0.8 V, M3 over-discharges the winner's G at precharge
       release while OUT is still near its precharge level of 2.2 V. M2 cuts off, OUT
       undershoots and G has to climb back on Ii alone. Measured at slow, -20 C, 3.0 V:
       574 ns from enable to OUT within 4 mV.
     - A weak NMOS follower from X to G in each cell. X rises only while M2 is cut off,
       so the clamp holds G near X - 1.4 V during the event and is off in operation.
       Measured at the same corner: 395 ns, and 422 ns once Cc grew to 1.5 pF for the
       phase margin at fast.
     - ``wake`` with rows at 1.8 V and 0.8 V and the runner-up 50 mV above, every
       corner. The project's row ``wake_low_input`` judges the 0.8 V row alone.
   * - R2
     - With OUT left at 1.8 V and every G at VDD, the followers would conduct from VDD
       to the grounded YS in power-down. With the follower drains tied to VDD, as in the
       plan, the power-down bench measured 835 uA at typical.
     - A PMOS switch opened by PD in each follower drain, in the cell from the first
       cut. The same bench measures 11.5 nA at typical and 18.4 nA at fast, 85 C.
     - ``pdcurrent`` starts from an active row at 1.8 V and then enters power-down.
       The project's row ``powerdown_paths`` holds it below 1 uA at every corner, and
       the planted fault ``follower_drain_on_vdd`` removes the switch.

Review of the schematic
-----------------------

A review of the finished schematic, before the core was drawn, added seven cases (S1 to
S7). Figures named as extracted come from ``signoff sim signoff/witmin.toml`` on the drawn
core, the others from the schematic. The README gives each row at every corner with its run.

.. list-table::
   :header-rows: 1
   :widths: 5 29 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The mismatch bench held the lowest input at 1.8 V alone. At 0.8 V, with Ii near 1 uA,
       the threshold terms of M3, M4 and the mirror dominate and were not run.
     - Moderate
     - None needed. The same 30 seeds at 1.8, 1.3 and 0.8 V give sigmas of 5.4, 4.1 and
       2.7 mV at typical.
     - ``mismatch`` prints one figure a level. The locked row keeps 1.8 V, and the own rows
       ``mismatch_mid`` and ``mismatch_low`` hold the other two at 8 mV.
   * - S2
     - The loop bench breaks the loop at YS only. The winner's local loop (OUT, M3, G, M2) does
       not pass through YS, and a Bode reading at YS needs it stable.
     - Serious
     - A second bench, ``loopg``, opens the loop at the winner's G between the drains of M3
       and M5 and the gate side of M2 (port GS of rgc_cell), with YS closed. It has one
       crossover and no conditional region, with at least 58 degrees of margin.
     - Own rows ``local_loop`` and ``local_loop_ibias`` (50 degrees) at 0.8, 1.3 and 1.8 V,
       every corner. The bench rebuilds the core from its channels, so it runs on the
       schematic cells.
   * - S3
     - The phase at YS lies below -180 degrees from about 2 MHz to 9 to 13 MHz, where |T|
       came back up with only 18.1 dB at fast. A winner change while awake was not run.
     - Serious
     - The region comes from the resonance of G with OUT (doc/notes/loop-conditional.md).
       Removing it slowed G too much, so |T| through it is held instead: Cl of 0.6 pF, Rz of
       4.8 kOhm, CG of 0.25 pF. A bench steps the winner 100 mV up and back at 0.8 and 1.8 V.
     - Own row ``loop_conditional`` (20 dB, every corner). Own row ``winner_change`` is not
       met and is recorded as out of reach: at 0.8 V the new winner's X must climb about
       1.4 V through Cc on IB, and OUT settles 798 to 932 ns after the edge on the extracted
       core. Three attempts (diode clamp, smaller Cc, larger IB) reached 217 ns at best,
       each at the cost of power-down current, phase margin or active power
       (doc/notes/winner-change.md). It stands in signoff/pending.
   * - S4
     - Wake-up at 450 ns and 51.8 degrees at fast left little for the parasitics of the drawn
       core. Design targets before drawing: at most 425 ns of wake-up and 135 ns of step
       settling, at least 55 degrees at every corner.
     - Moderate
     - G clamp of 2u/1u, IB of 25 uA, M1 of 50u, RL of 75 um (doc/notes/wake-margin.md,
       doc/notes/drawn-core-margins.md). The schematic meets the three targets, worst at
       slow: 424 ns, 114 ns and 62.9 degrees. The extracted core gave 480 ns, 121 ns and
       55.1 degrees there, so wake-up kept 20 ns of the row's 500 ns. With early selection
       in the last seven precharge cycles (doc/notes/wake-early-selection.md) the repaired
       core gives 357 ns, 121 ns and 54.8 degrees, against a design target of 400 ns.
     - ``wake``, ``step`` and ``loop`` at every corner, extracted.
   * - S5
     - With VDD up and VDDD at 0 V both pull-downs of each level shifter are off: PD and PRE
       both end high and the macro draws 124 to 365 uA.
     - Serious
     - A VDD-domain detector (vddd_sense) sets the PD shifter and clears the PRE shifter while
       VDDD is absent (doc/notes/logic-supply-absent.md). 0.3 to 5.7 nA from VDD.
     - ``novddd`` at every corner, own rows ``vddd_absent_current`` (1 uA),
       ``vddd_absent_pd`` and ``vddd_absent_pre``.
   * - S6
     - With IBIAS at 8 instead of 10 uA the accuracy bench gave -47.8 mV at fast: the shift
       across RL followed IBIAS and the winner's X left its window.
     - Serious
     - The sink under RL takes its gate from a beta multiplier set by a resistor, not by
       IBIAS (doc/notes/level-shift-window.md). The README states IBIAS from 8 to 12 uA.
     - Own rows ``accuracy_ibias``, ``phase_margin_ibias`` and ``local_loop_ibias``, IBIAS at
       8 and 12 uA, every corner.
   * - S7
     - Crossings of the corners (slow with fast passives, fast and hot at 3.0 V, fast and hot
       with slow passives, sf and fs at the ends) had not been run.
     - Moderate
     - ``make crossings`` runs the shortest bench of each block at seven crossing corners
       through ``signoff sim`` with ``corners/crossings.toml``, outside CI. Each figure and
       miss is in doc/crossings.md.
     - doc/crossings.md, with the run named there.

The drawn core added two cases of its own. A bias line beside YS turned the loop opened at
YS unstable (doc/notes/bias-line-coupling.md), and extraction cost wake-up and phase margin
at slow (doc/notes/drawn-core-margins.md). Both are mended in the layout and the cells.

Datasheet runs
--------------

The benches of the datasheet (noise, supply rejection, ranges, headroom, the letter's Cc)
and the stock flow of the sequencer found the cases below. Figures are extracted unless
named; the runs are named in doc/datasheet.md.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - At slow, -20 C and the winner at 1.8 V the sink on Y runs 3 mV above VDSAT, and the
       lower devices of the bias mirrors 11 to 16 mV above, because their VDS is VBNC less
       the VGS of their cascodes. The sink carries 40.5 uA against 43.2 uA for its ratio.
     - Minor
     - None. The level shift tolerates it and every row holds at slow and at the crossing
       corners.
     - ``headroom`` at slow; ``accuracy``, ``loop`` and ``step`` at slow.
   * - F2
     - Output noise from .noise is 374 to 573 uV rms, about ten times kT/C of the 2 pF
       sampling capacitor. The winner's mirror and the reference of the level shift carry
       most of it.
     - Moderate
     - None in this design. The specification sets no noise row, and the datasheet states
       the figures as estimates.
     - ``noise`` at every corner, not gated.
   * - F3
     - The routed sequencer broke 15 global density rules of the platform's KLayout deck
       (no fill), then 6 with metal fill only.
     - Moderate
     - Decap cells in the rows, metal fill over the whole die, and the kit's Activ and
       GatPoly filler on the final GDS (doc/notes/sequencer-fill.md).
     - ``flow`` counts the deck's items in ``violations`` (row ``sequencer_route``).
   * - F4
     - Whole-macro run: a winner at 0.8 V after one at 1.8 V, losers 50 mV above: valid
       first gives multi, win 0.
     - Moderate
     - None in the logic; the datasheet and README state it.
     - No bench.

Review of the plan beyond the specification
-------------------------------------------

The plan's section on later work was read against the cells and the measured figures by
hand calculation. B3 and B4 concern the winner address and are entered with it. B5 concerns
the maximum-select mode and is entered in the section of that mode below.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 29 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - A clamp from G to X cannot bring a change of winner to 150 ns. Winner-change
       attempt 1 used exactly that clamp and measured 237 to 250 ns at 0.8 V. The time goes
       to X, which must climb about 1.6 V through Cc on IB at 0.8 V and slow (about
       108 ns), and then to the recovery from the undershoot.
     - Serious
     - None in the cell, which stays without the clamp. ``winner_change`` stays out of
       reach with its three records, and the datasheet states the handover as a limit,
       measured at every corner and crossing.
     - ``change`` (row ``winner_change``, in signoff/pending) and ``handover`` (3 us between
       edges, datasheet) on the extracted core at every corner and crossing.
   * - B2
     - The clamp's current would cost phase margin. With seven losers at 1.8 V and the
       winner at 0.8 V each loser's M5 would pass its full Ii of about 20 uA through the
       clamp, X, its triode M2 and OUT into M1, raising M1's current from about 240 to
       370 uA. ``phase_margin_ibias`` at slow and 12 uA would fall from 52.3 to about
       48 degrees.
     - Serious
     - No clamp (B1).
     - ``loop`` keeps its input pattern (the losers 50 to 350 mV above the winner) and
       ``phase_margin_ibias`` holds 51.9 degrees at slow and 12 uA on the repaired core.
   * - B3
     - Winner flags vanish in a flat field. With eight tied followers each carries an
       eighth of the sink, under a threshold of a quarter, so no flag rises and valid never
       does; with four tied each sits on that threshold.
     - Serious
     - The comparator trips at about a twelfth of the sink (4/48: a quarter of the follower
       current against 1/48 of the sink), and multi is also set when no flag is.
     - ``address`` flat rows (all eight inputs at 0.8, 1.3 and 1.8 V): every flag set and
       multi at tt, slow and fast on the extracted core, ``address_errors`` 0, at commit
       8014f5f. ``flags`` gives the threshold as 0.087 to 0.093 of the sink and each of eight
       tied followers 1.35 to 1.43 times the threshold, at commit 657e57e.
   * - B4
     - En to valid cannot be 500 ns at slow: OUT settles in about 480 ns, then a weakly
       driven flag edge, two synchroniser flops and four stable cycles add about 130 ns.
     - Serious
     - A quarter of the follower current into the comparator with an inverter at VDD, a
       filter of two cycles, and the own row ``address_time`` at 600 ns. The wake-up work
       moved OUT earlier. The encoder also ignores flags sampled before ready, which were
       stale from the precharge (doc/notes/address-stale-flags.md).
     - ``address_time`` 345, 365 and 345 ns at tt, slow and fast on the extracted core, at
       commit 8014f5f.

Review of the plan for the maximum mode and the CI time
-------------------------------------------------------

B5 came from the review of the plan beyond the specification, C1, P1 and P5 from the review
of the repaired core and of the plan for drawing the rest. The maximum array is built on
transistors as schematics (cells/core_max.spice and its leaves) beside the drawn minimum
core; its drawing comes later. The figures below come from ``signoff sim
signoff/witmin.toml BENCH --corner CORNER`` runs of single benches at commits e5c698b to
5b16cb4, whose circuits are the same.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 29 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B5
     - The maximum array's winner X, referred to VDD, would move about 0.9 V from slow at
       3.0 V to fast at 3.6 V against a window of about 0.7 V, and M2 would enter triode
       at fast with IBIAS at 8 uA and the highest input at 1.2 V.
     - Serious
     - bias_max drives the level shift with (VDD - VA)/Rr: a reference leg from VDD
       through Rr (600 um of rppd, eight times RL of shunt_max in the same strip width)
       and two PMOS diodes, copies of M1 and of the follower, to an NMOS diode. The source
       on Y carries eight times that current, so the drop on RL is VDD - VA and the
       winner's X sits near the NMOS diode's VGS, referred to VSS. The precharge pulls
       every G down, so OUT starts below the range and the winner takes over as in the
       minimum mode.
     - ``accuracy`` prints the winner's X (max_x_low_v, max_x_high_v) over 1.2 to 1.8 V
       and every channel: 0.50 V at slow, 0.56 to 0.57 V at tt, 0.62 V at fast, and 0.46
       to 0.67 V with IBIAS at 8 and 12 uA, a spread of 0.21 V. ``max_accuracy_ibias``
       at fast and 8 uA: 0.91 mV.
   * - C1
     - CI ran 39 min 49 s on a clean clone: the address bench's three corners ran alone
       at the end of the rows, and the flag fault reran that bench at every corner.
     - Serious
     - The eight rows of the row scan read their addresses in the ``scan`` bench, which
       already ran them, so ``address`` keeps only the three flat rows (152 s at slow).
       The flag fault fails the row ``flag_levels`` of the ``flags`` bench (about 40 s
       at slow). Every simulation uses KLU, and the accuracy, mismatch and flags benches
       take their levels from DC sweeps that start each point from the one before.
     - ``.ci/run`` on a clean clone of commit 5c275c0: 22 min 18 s on 8 cores, with the
       maximum mode's rows (doc/notes/simulation-time.md).
   * - P1
     - The maximum mode adds its rows at every corner to a CI already past its aim, and
       may add lines to the bias block and level shifters while the periphery is drawn.
     - Serious
     - C1 is closed in the same work, before the mode's rows are counted. The mode adds
       two level shifters (PDMIN_LV, PDMAX_LV) and a block of its own for the gate lines
       (ib_gate) and the level-shift reference (bias_max), and none to the bias block or
       pd_pre, which the periphery draws next.
     - The same CI run, and the level shifters of cells/witmin.spice, five instances of
       one level_up.
   * - P5
     - Without an array-level subcircuit the maximum array's channels would be listed one
       by one, and listing its shunt inside the array would hide the shunt's layout.
     - Serious
     - cells/core_max.spice holds the eight gm_in_max and rgc_cell_max and is listed as
       one cell, with the schematic files of its two leaves; shunt_max, bias_max and
       ib_gate are listed cells of their own.
     - ``[library] cells`` and ``[[cell]] core_max`` in signoff/witmin.toml.

Review of the drawn core
------------------------

A read of build/gds/core.gds at commit 8e3e7f3 with KLayout scripts, with resistances from
the kit's typical sheet and cut values, found five cases. Figures of the repaired core come
from ``make layout`` and ``make resistance`` and from the extraction of the same commit,
the rows from the runs named in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 29 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - OUT reached its pin through about 43 ohm. Each M2 source joined the OUT strap through
       one cut and a 0.2 um jumper, and the straps reached the label at the corner through a
       0.6 um Metal4 connector. The eight IB currents dropped 3.3 to 3.9 mV between the M3
       sense gates and the pin, which no capacitance-only extraction shows.
     - Serious
     - OUT is collected on Metal2 to Metal5 plates over the M2 row, each source joining
       them through 16 cuts, and leaves at one TopMetal1 pad in the middle of the spine that
       carries the pin. The M3 gates and the Cc plates take OUT from the same pad on lines
       that carry no DC current. 1.53 to 1.56 ohm from each source to the pad, 0 from the
       pad to the pin (42.5 to 44.0 ohm on the old core).
     - ``make resistance`` (layout/resistance.py, tests/test_resistance.py); ``accuracy``
       and ``ro`` at every corner.
   * - L2
     - CG of channel 0 covered 48 % of M3's gate area and 92 % of M4's, and Cc covered R3 over
       67 % of its length and R4 over 60 %. A shift that a plate causes becomes an offset of
       one sign in every channel, which no mismatch run shows.
     - Moderate
     - The eight CG sit in the spine beside the isolated p-well, over no gate. Cc is centred
       on the fourteen strips (R3, R4 and the dummies 0.3 um apart), so it covers each strip
       80 % alike, and the Metal4 lanes under it cross R3 and R4 over 32.0 and 32.5 um2.
     - The placement in layout/core.py and doc/img/core.png.
   * - L3
     - G ran 14 to 78 um and X 7 to 89 um depending on the channel, G1 ran beside X0 for
       24.5 um and G5 beside X4 for 27.2 um at 0.3 um, and X2 and X6 ran beside YS for about
       40 um. The eight loops were not alike and the loop bench measured one.
     - Moderate
     - Every G runs 97.9 um and every X 93.6 um in the spine, shorter routes going on past
       their lane, with VSS shields between the rows of different channels and between the
       rows and YS. Extracted, every channel carries G 64.2 to 64.4 fF, X 30.6 fF and G to X
       6.7 to 6.9 fF. The first cut lost 5 degrees of phase margin to its shields
       (doc/notes/core-repair-shields.md).
     - ``loop`` and ``step`` with the winner on channel 3 (end of the top row) and on
       channel 5 (inside the bottom row), every corner: the two differ by under 0.1 degree
       and 0.1 ns.
   * - L4
     - PRE ran 0.9 um from the YS strap across the array (22.1 fF) and the OUT connector ran
       0.6 um from PREB and YS for 201 um (17.0 and 18.5 fF): about 28 mV of kick at each
       precharge release.
     - Moderate
     - A VSS shield between YS and the switching tracks, and every connector cut back to the
       tracks it serves. Extracted, YS to CPRE is 0.67 fF, OUT to CPREB 0.06 fF and OUT to YS
       1.64 fF. The cell precharge, which those tracks now carry, ends while the bias
       precharge still runs (doc/notes/wake-early-selection.md).
     - ``wake`` at every corner on the repaired core.
   * - L5
     - The nearest VSS tie was 12.4 um from the isolbox, whose ring and buried layer reached
       VDD through four single cuts under the OUT and YS straps.
     - Moderate
     - A continuous p+ ring on VSS around the isolbox, 0.4 um from it, and VDD on its n-ring
       at fourteen places with three cuts a level.
     - ``drc`` of signoff/core.toml (zero errors) and ``python3 -m layout.rules``.

Found sound
-----------

Selection with a runner-up 50 mV above, a loser's Cc across its triode M2, Ro at
100 kHz, the ratio to the conventional FVF, active power and two equal inputs were
found sound by the review. The G-side headroom with the isolated p-well was confirmed
by ``m2_vgs`` (doc/notes/m2-body-effect.md).
