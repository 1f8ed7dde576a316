* Regulated-cascode FVF cell of the maximum array: M3 senses OUT against Ii on G, M2 is the regulated cascode from OUT to X.
.subckt rgc_cell_max GS G OUT YS VBN VBNC PD PDB PRE VDD VSS
* REGULATED CASCODE
xm3 GS OUT s3 VDD sg13_hv_pmos w=12u l=2u ng=2      $ copy of M4
xr3 s3 sw3 VSS rppd w=2u l=240u                     $ copy of R4
xs3 sw3 PD VDD VDD sg13_hv_pmos w=8u l=0.4u         $ power-down switch, equal to the one over R4
xm2 X G OUT OUT sg13_hv_pmos w=24u l=0.5u ng=2        $ n-well on OUT

* BIAS CURRENT AND COMPENSATION
xic X VBNC ib VSS sg13_hv_nmos w=10u l=1u
xib ib VBN VSS VSS sg13_hv_nmos w=10u l=2u           $ IB of 25 uA
xrz X xz VSS rppd w=2u l=37u
xcc xz OUT cap_cmim w=30u l=30u
xcg G VSS cap_cmim w=13u l=13u
xsx X PDB xs VSS sg13_hv_nmos w=2u l=0.45u
xrx xs xr VSS rppd w=2u l=500u
xcx xr VSS cap_cmim w=26u l=26u
xcl xs PD VSS VSS sg13_hv_nmos w=1u l=0.45u

* FOLLOWER INTO THE DIODE-OR
xmf fd X YS VDD sg13_hv_pmos w=30u l=0.5u ng=2
xsf fd PDB VSS VSS sg13_hv_nmos w=4u l=0.45u

* G CLAMP
xgc VSS X G VDD sg13_hv_pmos w=2u l=1u

* G PULL-DOWN IN POWER-DOWN AND PRECHARGE
xpd G PD VSS VSS sg13_hv_nmos w=2u l=0.45u
xpp G PRE VSS VSS sg13_hv_nmos w=2u l=0.45u
.ends rgc_cell_max
