* Level shifter from 1.2 V logic to VDD: NMOS pull-downs flip a cross-coupled PMOS latch, two inverters buffer each side.
.subckt level_up IN OUT OUTB SET CLEAR VDDD VDD VSS
* INPUT INVERTER ON VDDD
xmin INB IN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1        $ only turns xmn2 off
xmip INB IN VDDD VDDD sg13_hv_pmos w=12u l=0.4u ng=2      $ 0.3 V of overdrive at 1.08 V, -20 C, n-well on VDDD against body effect

* LATCH
xmn1 N1 IN VSS VSS sg13_hv_nmos w=16u l=0.45u ng=2        $ near threshold at 1.08 V, -20 C, wide to beat xmp1 down to VDDD 0.95 V
xmn2 N2 INB VSS VSS sg13_hv_nmos w=16u l=0.45u ng=2       $ equal to xmn1
xmp1 N1 N2 VDD VDD sg13_hv_pmos w=1u l=0.8u ng=1          $ weak, so the pull-downs win at every corner
xmp2 N2 N1 VDD VDD sg13_hv_pmos w=1u l=0.8u ng=1          $ equal to xmp1

* FORCED STATE WITHOUT VDDD
xms N1 SET VSS VSS sg13_hv_nmos w=1u l=0.45u              $ forces OUT high, VDD on its gate beats xmp1 many times over
xmc N2 CLEAR VSS VSS sg13_hv_nmos w=1u l=0.45u            $ forces OUT low, equal to xms so both latch nodes carry one

* OUTPUT BUFFERS
xmo1n O1 N2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1        $ small first stage keeps the latch nodes light
xmo1p O1 N2 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
xmo2n OUT O1 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1       $ edges of 0.3 to 0.5 ns into 200 fF
xmo2p OUT O1 VDD VDD sg13_hv_pmos w=8u l=0.4u ng=2
xmb1n B1 N1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1        $ equal to the OUT side
xmb1p B1 N1 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
xmb2n OUTB B1 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
xmb2p OUTB B1 VDD VDD sg13_hv_pmos w=8u l=0.4u ng=2
.ends level_up
