* Regulated-cascode FVF cell: M3 senses OUT against Ii on G, M2 is the regulated cascode from X to OUT.
.subckt rgc_cell G OUT YS VBP PD PDB PREB VDD VSS
* REGULATED CASCODE
xm3 G OUT s3 VSS sg13_hv_nmos w=12u l=2u ng=2       $ copy of M4
xr3 s3 sw3 VSS rppd w=2u l=240u                     $ copy of R4
xs3 sw3 PDB VSS VSS sg13_hv_nmos w=4u l=0.45u       $ power-down switch, equal to the one under R4
xm2 X G OUT OUT sg13_hv_nmos w=8u l=1u             $ moderate inversion: gm2 low enough for 1.5 pF Cc; p-well tied to OUT for headroom

* BIAS CURRENT AND COMPENSATION
xib X VBP VDD VDD sg13_hv_pmos w=24u l=1u ng=2      $ IB of 20 uA, VSDsat near 0.2 V
xrz X xz VSS rppd w=2u l=26u                        $ about 3.4 kOhm: gm2 Rz near 1 halves the lag of the M2 path at crossover
xcc xz OUT cap_cmim w=32u l=32u                     $ Cc about 1.5 pF, across M2 so a losing cell loads nothing
xcg G VSS cap_cmim w=11.5u l=11.5u                  $ CG about 0.2 pF, third pole of the loop

* FOLLOWER INTO THE DIODE-OR
xmf fd X YS VSS sg13_hv_nmos w=10u l=0.5u ng=2      $ 40 uA from the sink on Y
xsf fd PD VDD VDD sg13_hv_pmos w=10u l=0.4u ng=2    $ opens the follower drain in power-down

* G CLAMP
* At precharge release M3 sinks tens of uA from G while OUT is still high, and G would fall
* to VSS and wait for Ii. With M2 cut off X rises, so a follower from X holds G near X - 1.4 V.
* In operation X - G stays below 0.8 V and the clamp is off.
xgc VDD X G VSS sg13_hv_nmos w=1u l=2u             $ weak and long: sub-nA into G at the bottom of the range

* G PULL-UP IN POWER-DOWN AND PRECHARGE
xpd G PDB VDD VDD sg13_hv_pmos w=2u l=0.4u
xpp G PREB VDD VDD sg13_hv_pmos w=2u l=0.4u
.ends rgc_cell
