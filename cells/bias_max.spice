* Level-shift reference of the maximum array: VBR carries a copy of (VDD - VA)/R, with R matched to RL of its shunt.
.subckt bias_max VBR PD PDB VDD VSS
* REFERENCE BRANCH
xsw top PD VDD VDD sg13_hv_pmos w=4u l=0.4u          $ branch open in power-down
xrr top a VSS rppd w=2u l=600u
xma b b a a sg13_hv_pmos w=5u l=0.5u
xmb c c b VDD sg13_hv_pmos w=4u l=0.5u
xmn c c VSS VSS sg13_hv_nmos w=4u l=1u        $ low density

* COPY TO THE PMOS GATE LINE
xmc VBR c VSS VSS sg13_hv_nmos w=4u l=1u
xmp VBR VBR VDD VDD sg13_hv_pmos w=4u l=2u

* POWER-DOWN CLAMPS
xcr VBR PDB VDD VDD sg13_hv_pmos w=2u l=0.4u
xcc c PD VSS VSS sg13_hv_nmos w=2u l=0.45u
.ends bias_max
