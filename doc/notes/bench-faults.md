# Faults found in the benches

- The loop bench first changed the input sources with `alter` and then called `reset` before each AC run. `reset` reloads the circuit and drops the alterations, so all three levels ran with eight equal inputs and gave the same margin. The sources are now altered after each reset, and the bench prints OUT - VIN3 of each operating point.
- The step bench's source for channel 3 ended with a ramp from 1.8 V to 1.4 V over 600 ns instead of a step, which read as a settling time of 584 ns. The PWL now holds 1.8 V up to the edge.
- The power-down bench took the first rise of PD, which is the reset at 1.5 ns, as the start of power-down. The measure now searches from the fall of enable.
- ngspice control blocks cannot read deck parameters such as `{vdd}`. The power bench measures the supply voltages from the transient instead.
- On the drawn core the step bench gave 401 ns for the falling edge at 0.8 V at typical and slow. The other seven inputs moved to the upper range at 2.0 us, inside the 590 ns window of the edge at 1.6 us, and their 0.6 V edges coupled 9 mV into OUT through the drawn core. The schematic has no such coupling, so the fault did not show before. The other inputs now move at 2.2 us with channel 3's change of range, after the window.
- The loop post printed a phase margin of 418 degrees on the first extraction, because the phase rose above 0 at crossover (see `bias-line-coupling.md`). It now refuses such a loop.
- On the extracted core the accuracy bench at slow reached an operating point that failed dynamic gmin, true gmin and source stepping, fell back to a transient operating point and was stopped by signoff after 30 minutes. With `.option rshunt=1e13` (1e13 Ohm from every node to ground, 0.1 pA a volt) all 24 points converged in under three minutes and gave 10.27 mV, as the schematic does. The option is in `[spice] options` of both configurations, and it raises the power-down figure at fast by about 0.3 nA.
- The noise bench on the drawn core stopped at 0.8 V, typical, with "Too many iterations without convergence": the operating point of a noise run does not fall back on gmin stepping, which op needs there. The bench now sets `option noopiter` before each noise run, so its operating point goes to gmin stepping at once, as op does.
- In the integrated noise plot, ngspice lists the input-referred figure as the total of an OSDI device (a PSP transistor or an rppd), so those totals are many orders too high. The noise post sums each device from its own sources and checks that they add up to `onoise_total`.
- The first single-call `make typical` passed `--samples 30` so that the mismatch rows got their seeds. `signoff sim` then also drew 30 samples for every listed bench that has no sampled row, and the scan alone ran 30 times before the job was stopped. The mismatch rows keep their own 30 seeds without the flag, which is now left out.
- With the eight flags on the logic's inputs, the scan and address benches on the schematic at slow stopped on "Error: time reversal (4.685595e-06->4.685593453e-06) in Icarus Shim VPI!". ngspice took back a rejected step 1.5 ps after Icarus had advanced, more than the shim's one tick of 1 ps, and signoff refuses a run whose log holds an error. The d_cosim wrapper now sets a precision of 10 ps, and both benches ran through at slow (10.27 mV and no wrong address, schematic, with the logic of commit 1aa1ed0).
- A CI run of `make test` stopped in the fault stage of signoff/witmin.toml: the build of follower_drain_on_vdd (`make layout` in its copy of the project) failed with "FileNotFoundError: /tmp/via_stack_code_pre.py" from the kit's PCell library. signoff builds the two layout faults side by side, and the library writes each preprocessed PCell module into the temporary folder under a fixed name and removes it after loading, so one build removed the file that the other was loading. The Makefile now gives every klayout it starts a temporary folder inside its own build (TMPDIR). Three builds started at once then all passed; three at once without the change also passed once here, because the two must meet on the same file.
- With the maximum array beside the core, the flags bench at slow stopped with "Transient op failed, timestep too small": the operating point with all eight inputs tied at 1.3 V, which started from nothing after the one-winner point, failed dynamic and true gmin stepping and source stepping. Each level is now the last point of a DC sweep of the common input level from 0.7 V in steps of 0.1 V, each point starting from the one before (bench/include/levels.sp, as the accuracy and mismatch benches do), and the bench checks that the sweep ended on the level. The bench then ran through at slow with no wrong flag (`signoff sim signoff/witmin.toml flags --corner slow` at commit e5c698b).
- The first CI run with the maximum array stopped after 70 s in signoff/core.toml: its core bench includes the blocks of the macro by name, and it did not include the maximum array's cells, so ngspice found no core_max ("unknown subckt: xdut.xcoremax"). The bench now includes them, and the row core_select ran at tt, slow and fast (0.90 to 5.76 mV).
- In the CI run at commit 5c275c0 signoff noted that the address bench's operating point at slow converged only by ngspice's transient fallback: with all eight inputs at 0.8 V in power-down, dynamic and true gmin stepping and source stepping failed (an `op` in a copy of the deck showed the same). With the inputs at 1.8 V the operating point converges, so the inputs now start at 1.8 V and fall to row 1's level at 50 ns, inside the first power-down.
