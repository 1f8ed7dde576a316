* Level-shift reference of the maximum array: VBR carries a copy of (VDD - VA)/Rr, with Rr matched to RL of its shunt.
.subckt bias_max VBR PD PDB VDD VSS
* REFERENCE BRANCH
* VA is a PMOS diode like M1, a PMOS diode like the follower and a low-density NMOS diode above
* VSS. With eight times the branch current in RL and Rr eight RL long, the drop on RL is VDD - VA,
* so the winner's X sits near VA - VSG(M1) - VSG(follower), the NMOS diode's VGS, whatever VDD is.
xsw top PD VDD VDD sg13_hv_pmos w=4u l=0.4u          $ branch open in power-down
xrr top a VSS rppd w=2u l=600u                      $ eight RL in series, about 78 kOhm
xma b b a a sg13_hv_pmos w=5u l=0.5u                $ M1 at its current density
xmb c c b VDD sg13_hv_pmos w=4u l=0.5u              $ the follower at its current density, n-well on VDD as the follower's
xmn c c VSS VSS sg13_hv_nmos w=4u l=1u              $ X of the winner 0.50, 0.57 and 0.62 V at slow, typical and fast

* COPY TO THE PMOS GATE LINE
xmc VBR c VSS VSS sg13_hv_nmos w=4u l=1u            $ equal to xmn
xmp VBR VBR VDD VDD sg13_hv_pmos w=4u l=2u          $ an eighth of the source on Y

* POWER-DOWN CLAMPS
xcr VBR PDB VDD VDD sg13_hv_pmos w=2u l=0.4u
xcc c PD VSS VSS sg13_hv_nmos w=2u l=0.45u
.ends bias_max
