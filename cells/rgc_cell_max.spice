* Regulated-cascode FVF cell of the maximum array: M3 senses OUT against Ii on G, M2 is the regulated cascode from OUT to X.
.subckt rgc_cell_max GS G OUT YS VBN VBNC PD PDB PRE VDD VSS
* REGULATED CASCODE
xm3 GS OUT s3 VDD sg13_hv_pmos w=12u l=2u ng=2      $ copy of M4
xr3 s3 sw3 VSS rppd w=2u l=240u                     $ copy of R4
xs3 sw3 PD VDD VDD sg13_hv_pmos w=8u l=0.4u         $ power-down switch, equal to the one over R4
xm2 X G OUT OUT sg13_hv_pmos w=24u l=0.5u ng=2      $ n-well on OUT; W/L of 48 keeps G high enough for the mirror at 1.2 V, short L keeps its gate small on OUT

* BIAS CURRENT AND COMPENSATION
xic X VBNC ib VSS sg13_hv_nmos w=10u l=1u           $ cascode: a plain sink at X near 0.6 V leaves X low-ohmic and the local loop of G with OUT unstable
xib ib VBN VSS VSS sg13_hv_nmos w=10u l=2u          $ IB of 25 uA, 2.5 times the 4u/2u diode of VBN
xrz X xz VSS rppd w=2u l=37u                        $ about 4.8 kOhm, as in the minimum cell
xcc xz OUT cap_cmim w=30u l=30u                     $ Cc about 1.35 pF: phase margin 58 deg at slow, steps within 110 ns
xcg G VSS cap_cmim w=13u l=13u                      $ CG about 0.25 pF: with gm3 of about 25 uS, G follows Ii in 10 ns

* DAMPING OF X
* The resonance of G with OUT has little damping in this cell, so a lossy branch hangs on X while
* the array is awake. It removes the conditional region of the loop at YSM at every corner. The
* branch is switched off X in power-down, where it would hang 1 pF on OUT through the triode M2.
xsx X PDB xs VSS sg13_hv_nmos w=2u l=0.45u
xrx xs xr VSS rppd w=2u l=500u                      $ about 65 kOhm
xcx xr VSS cap_cmim w=26u l=26u                     $ about 1 pF, the zero near 2.4 MHz
xcl xs PD VSS VSS sg13_hv_nmos w=1u l=0.45u         $ holds the branch at VSS in power-down

* FOLLOWER INTO THE DIODE-OR
* The n-well is on VDD. On YS its gate capacitance in the seven losers fed OUT into YS and gave
* the loop at YSM a pole pair in the right half-plane.
xmf fd X YS VDD sg13_hv_pmos w=30u l=0.5u ng=2      $ 1/gm near 2.4 kOhm at 50 uA
xsf fd PDB VSS VSS sg13_hv_nmos w=4u l=0.45u        $ opens the follower drain in power-down

* G CLAMP
* At precharge release M3 sources tens of uA into G while OUT is still low, and G would rise to
* VDD. With M2 cut off X falls, so a follower from X holds G near X + 1 V.
xgc VSS X G VDD sg13_hv_pmos w=2u l=1u              $ n-well on VDD: its body effect keeps it off at 1.8 V, fast, where G - X reaches 0.55 V

* G PULL-DOWN IN POWER-DOWN AND PRECHARGE
xpd G PD VSS VSS sg13_hv_nmos w=2u l=0.45u
xpp G PRE VSS VSS sg13_hv_nmos w=2u l=0.45u
.ends rgc_cell_max
