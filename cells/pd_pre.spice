* Power-down clamps of the bias lines: VBP to VDD, VBN, VBNC and VBS to VSS. In precharge VBS is joined to VBN.
.subckt pd_pre VBP VBN VBNC VBS PD PDB PRE VDD VSS
* POWER-DOWN CLAMPS
xcp VBP PDB VDD VDD sg13_hv_pmos w=4u l=0.4u        $ turns the eight IB sources off
xcn VBN PD VSS VSS sg13_hv_nmos w=2u l=0.45u        $ turns the bias legs and the precharge sinks off
xcc VBNC PD VSS VSS sg13_hv_nmos w=2u l=0.45u
xcs VBS PD VSS VSS sg13_hv_nmos w=2u l=0.45u        $ turns the sink on Y and the level-shift reference off

* PRECHARGE OF VBS
* The level-shift reference would take about 300 ns to charge its gate line from its 1 uA
* start-up current. In precharge VBN, which is at nearly the same level, drives it instead.
xpv VBS PRE VBN VSS sg13_hv_nmos w=2u l=0.45u
.ends pd_pre
