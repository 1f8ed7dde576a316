* Logic supply sense: VDDD_OFF is high while VDDD is absent and holds both level shifters in power-down without precharge.
.subckt vddd_sense VDDD VDDD_OFF PD VDD VSS
* SENSE NODE
* The sense node is pulled up through xlim, by xkeep once VDDD_OFF is high and by xawake while
* the macro is awake. In power-down with VDDD present both are off and only leakage flows.
xsn sense VDDD VSS VSS sg13_hv_nmos w=1u l=2u         $ about 5 uA at 1.08 V, -20 C, against 0.7 uA of pull-up
xlim pu VSS VDD VDD sg13_hv_pmos w=0.3u l=40u         $ 0.6 to 0.8 uA, so either pull-up loses to xsn
xkeep sense ok pu VDD sg13_hv_pmos w=0.5u l=0.4u      $ holds the sense node high without VDDD
xawake sense PD pu VDD sg13_hv_pmos w=0.5u l=0.4u     $ a VDDD lost while awake is seen within 1 us
xramp sense VDD cap_cmim w=4u l=4u                    $ 24 fF: the sense node follows VDD up, so VDDD_OFF starts high

* A VDDD lost during power-down finds the level shifters already in the safe state. The leakage
* of xkeep and xawake then raises VDDD_OFF after 0.3 ms at fast, 90 ms at typical, seconds when cold.

* BUFFERS
xi1n ok sense VSS VSS sg13_hv_nmos w=0.5u l=0.45u     $ minimum size: ok drives only xkeep and xi2
xi1p ok sense VDD VDD sg13_hv_pmos w=0.5u l=0.4u      $ minimum size
xi2n VDDD_OFF ok VSS VSS sg13_hv_nmos w=1u l=0.45u    $ drives xms and xmc of both level shifters
xi2p VDDD_OFF ok VDD VDD sg13_hv_pmos w=2u l=0.4u     $ twice xi2n for equal edges

* RETURN OF VDDD
* Once VDDD passes 0.67 to 0.81 V, xsn pulls the sense node down and VDDD_OFF falls. The level
* shifters keep power-down without precharge in their own latches until the sequencer, whose
* reset gives the same state, drives PD_LV and PRE_LV.
.ends vddd_sense
