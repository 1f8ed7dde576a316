* Shared shunt of the maximum array: RL sets the level shift from the diode-OR to the gate of M1.
.subckt shunt_max YS OUT VBR PDB VDD VSS
* SHUNT
xm1 OUT Y VDD VDD sg13_hv_pmos w=80u l=0.5u ng=8    $ gm near 1.35 mS at 200 uA; a wider one loads the follower with more gate than it adds gm
xrl Y YS VSS rppd w=2u l=75u                        $ about 9.7 kOhm, an eighth of Rr in the level-shift reference
xcl Y YS cap_cmim w=30u l=30u                       $ 1.35 pF bypass of RL: the pole of RL with the gate of M1 sits far above crossover

* SOURCE ON Y
xms Y VBR VDD VDD sg13_hv_pmos w=32u l=2u ng=4      $ eight times the VBR diode: 22, 52 and 93 uA at slow, typical and fast

* POWER-DOWN PULL-UPS
xpy Y PDB VDD VDD sg13_hv_pmos w=2u l=0.4u
xps YS PDB VDD VDD sg13_hv_pmos w=2u l=0.4u
.ends shunt_max
