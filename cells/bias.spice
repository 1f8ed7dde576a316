* Bias of Witmin: a wide-swing cascoded NMOS mirror from IBIAS, the PMOS gate line VBP for IB, the cascode gate VBNC,
* and a self-biased reference VBS for the sink under the level shift of the shunt.
.subckt bias IBIAS VBP VBN VBNC VBS PD PDB VDD VSS
* REFERENCE INPUT
xsi IBIAS PDB VBN VSS sg13_hv_nmos w=4u l=0.45u     $ opens the reference in power-down, so IBIAS floats up to its source
xc1 VBN VBNC n1 VSS sg13_hv_nmos w=4u l=1u          $ cascode, equal to the one of the sink on Y
xn1 n1 VBN VSS VSS sg13_hv_nmos w=4u l=2u           $ 10 uA diode through its cascode, VGS near 0.9 V

* GATE LINE OF THE IB SOURCES
xn2 n2 VBN VSS VSS sg13_hv_nmos w=5u l=2u           $ 12.5 uA: IB of 25 uA slews X through Cc at 17 mV/ns
xc2 VBP VBNC n2 VSS sg13_hv_nmos w=5u l=1u
xp1 VBP VBP VDD VDD sg13_hv_pmos w=12u l=1u         $ half of one IB source, so IB is 25 uA

* CASCODE GATE
* VBNC takes its current from a long PMOS switched by PD and not from VBP. A copy of the
* reference would need VBP, which needs VBNC, and the loop stays off at wake-up.
xp2 VBNC PD VDD VDD sg13_hv_pmos w=0.5u l=20u        $ about 2 uA whenever the macro is awake
xng VBNC VBNC VSS VSS sg13_hv_nmos w=1u l=8u          $ weak diode puts VBNC 0.3 V above VBN, leaving about 0.3 V across the mirror devices

* LEVEL-SHIFT REFERENCE
* The level shift across RL of the shunt must not follow IBIAS, or the winner's X leaves its window
* at the ends of the IBIAS range. A beta multiplier sets 12 uA by R and the mobility, so that the
* shift grows when hot and with low resistors, where the follower and M1 need the most.
xr1 VBS VBS VSS VSS sg13_hv_nmos w=4u l=2u           $ diode at the density of the IBIAS diode, so VBNC cascodes its copies too
xr2 rg VBS rs VSS sg13_hv_nmos w=16u l=2u ng=4       $ four times xr1
xrr rs VSS VSS rppd w=2u l=110u                       $ about 14 kOhm: 12 uA at typical, 9.6 uA at slow, 15 uA at fast
xrp1 VBS rg VDD VDD sg13_hv_pmos w=8u l=2u ng=2
xrp2 rg rg VDD VDD sg13_hv_pmos w=8u l=2u ng=2
xrsu VBS VBP VDD VDD sg13_hv_pmos w=1.2u l=1u        $ 1.25 uA from the IBIAS mirror: no zero-current state
xrpu rg PDB VDD VDD sg13_hv_pmos w=2u l=0.4u         $ reference off in power-down, with VBS clamped in pd_pre

* ESTIMATED WIRE LOADS
cwp VBP VSS 50f
cwn VBN VSS 30f
cws VBS VSS 20f
.ends bias
