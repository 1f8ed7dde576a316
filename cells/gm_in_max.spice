* Same-level transconductor of one channel of the maximum array: M4 and R4 from VDD turn VIN into Ii, the cascoded M6/M5 mirror takes Ii out of G.
.subckt gm_in_max VIN G VBP VBNC PD PRE PREB VDD VSS
* TRANSCONDUCTOR
xm4 mg VIN s4 VDD sg13_hv_pmos w=12u l=2u ng=2      $ copy of M3, 24 um2 for Vth matching
xr4 s4 sw4 VSS rppd w=2u l=240u                     $ about 31 kOhm: Ii near 25 uA at 1.2 V and 9 uA at 1.8 V, typical
xs4 sw4 PD VDD VDD sg13_hv_pmos w=8u l=0.4u         $ power-down switch, equal to the one over R3

* MIRROR
* G sits one VSG of M2 below OUT, about 0.33 V at 1.2 V, slow, so the mirror has little room at
* the bottom of the range. The cascodes on VBNC hold the drains of M5 and M6 at one level wherever
* G is higher, and L of 6 um keeps gm/I low for matching.
xm8 mg VBNC n6 VSS sg13_hv_nmos w=32u l=1u ng=4     $ wide, so its VGS leaves M6 about 0.5 V
xm6 n6 mg VSS VSS sg13_hv_nmos w=48u l=6u ng=8      $ 288 um2: sigma of the offset 4.5 mV at 1.2 V against 8.2 mV with 96 um2
xm5 n5 mg VSS VSS sg13_hv_nmos w=48u l=6u ng=8      $ equal to M6
xm7 G VBNC n5 VSS sg13_hv_nmos w=32u l=1u ng=4      $ equal to M8

* POWER-DOWN AND PRECHARGE
* The mirror gate is pulled to VSS in power-down. In the cell precharge a 5 uA source lifts it to
* the level of Ii plus 5 uA, so that at release M6 only has to pull it down.
xpd mg PD VSS VSS sg13_hv_nmos w=2u l=0.45u         $ mirror off in power-down
xpk mg PREB pk VDD sg13_hv_pmos w=2u l=0.4u         $ precharge switch
xps pk VBP VDD VDD sg13_hv_pmos w=4.8u l=1u         $ 5 uA, 0.4 of the VBP diode of the bias
.ends gm_in_max
