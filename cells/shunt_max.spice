* Shared shunt of the maximum array: RL sets the level shift from the diode-OR to the gate of M1.
.subckt shunt_max YS OUT VBR PDB VDD VSS
* SHUNT
xm1 OUT Y VDD VDD sg13_hv_pmos w=80u l=0.5u ng=8
xrl Y YS VSS rppd w=2u l=75u
xcl Y YS cap_cmim w=30u l=30u

* SOURCE ON Y
xms Y VBR VDD VDD sg13_hv_pmos w=32u l=2u ng=4

* POWER-DOWN PULL-UPS
xpy Y PDB VDD VDD sg13_hv_pmos w=2u l=0.4u
xps YS PDB VDD VDD sg13_hv_pmos w=2u l=0.4u
.ends shunt_max
