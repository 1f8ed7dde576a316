* Same-level transconductor of one channel of the maximum array: M4 and R4 from VDD turn VIN into Ii, the cascoded M6/M5 mirror takes Ii out of G.
.subckt gm_in_max VIN G VBP VBNC PD PRE PREB VDD VSS
* TRANSCONDUCTOR
xm4 mg VIN s4 VDD sg13_hv_pmos w=12u l=2u ng=2      $ copy of M3
xr4 s4 sw4 VSS rppd w=2u l=240u                     $ about 46 kOhm
xs4 sw4 PD VDD VDD sg13_hv_pmos w=8u l=0.4u         $ power-down switch, equal to the one over R3

* MIRROR
xm8 mg VBNC n6 VSS sg13_hv_nmos w=32u l=1u ng=4
xm6 n6 mg VSS VSS sg13_hv_nmos w=32u l=3u ng=4
xm5 n5 mg VSS VSS sg13_hv_nmos w=32u l=3u ng=4
xm7 G VBNC n5 VSS sg13_hv_nmos w=32u l=1u ng=4

* POWER-DOWN AND PRECHARGE
xpd mg PD VSS VSS sg13_hv_nmos w=2u l=0.45u         $ mirror off in power-down
xpk mg PREB pk VDD sg13_hv_pmos w=2u l=0.4u         $ precharge switch
xps pk VBP VDD VDD sg13_hv_pmos w=4.8u l=1u         $ about 5 uA
.ends gm_in_max
