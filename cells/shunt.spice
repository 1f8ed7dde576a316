* Shared shunt of the eight cells: RL sets the level shift from the diode-OR to the gate of M1.
.subckt shunt YS OUT VBS VBNC PD VSS
* SHUNT
xm1 OUT Y VSS VSS sg13_hv_nmos w=50u l=0.5u ng=5    $ source on VSS; half of the first width, so the crossover set by gm1 and OUT sits further below the poles that the drawn core adds
xrl YS Y VSS rppd w=2u l=75u                        $ about 9.7 kOhm, 0.46 V at 47 uA: X of the winner high enough for M2 at 1.8 V, fast, 8 uA, and low enough at 0.8 V that the G clamp stays off
xcl YS Y cap_cmim w=20u l=20u                       $ 0.6 pF bypass of RL: the pole of RL with the gate of M1 sits well above crossover

* SINK ON Y
xmc Y VBNC sc VSS sg13_hv_nmos w=16u l=1u ng=2      $ cascode of the sink
xms sc VBS VSS VSS sg13_hv_nmos w=16u l=2u ng=4      $ 47 uA, four reference diodes: the winning follower drives YS with 1/gm near 2 kOhm

* POWER-DOWN PULL-DOWNS
xpy Y PD VSS VSS sg13_hv_nmos w=2u l=0.45u
xps YS PD VSS VSS sg13_hv_nmos w=2u l=0.45u

* ESTIMATED WIRE LOADS
cwy Y VSS 20f
cws YS VSS 30f
.ends shunt
