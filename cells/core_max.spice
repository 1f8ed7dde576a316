* Eight channels of the maximum array on one OUT.
.subckt core_max VIN0 VIN1 VIN2 VIN3 VIN4 VIN5 VIN6 VIN7 OUT YS VBN VBNC VBP PD PDB CPRE CPREB VDD VSS
xg0 VIN0 G0 VBP VBNC PD CPRE CPREB VDD VSS gm_in_max
xc0 G0 G0 OUT YS VBN VBNC PD PDB CPRE VDD VSS rgc_cell_max
xg1 VIN1 G1 VBP VBNC PD CPRE CPREB VDD VSS gm_in_max
xc1 G1 G1 OUT YS VBN VBNC PD PDB CPRE VDD VSS rgc_cell_max
xg2 VIN2 G2 VBP VBNC PD CPRE CPREB VDD VSS gm_in_max
xc2 G2 G2 OUT YS VBN VBNC PD PDB CPRE VDD VSS rgc_cell_max
xg3 VIN3 G3 VBP VBNC PD CPRE CPREB VDD VSS gm_in_max
xc3 G3 G3 OUT YS VBN VBNC PD PDB CPRE VDD VSS rgc_cell_max
xg4 VIN4 G4 VBP VBNC PD CPRE CPREB VDD VSS gm_in_max
xc4 G4 G4 OUT YS VBN VBNC PD PDB CPRE VDD VSS rgc_cell_max
xg5 VIN5 G5 VBP VBNC PD CPRE CPREB VDD VSS gm_in_max
xc5 G5 G5 OUT YS VBN VBNC PD PDB CPRE VDD VSS rgc_cell_max
xg6 VIN6 G6 VBP VBNC PD CPRE CPREB VDD VSS gm_in_max
xc6 G6 G6 OUT YS VBN VBNC PD PDB CPRE VDD VSS rgc_cell_max
xg7 VIN7 G7 VBP VBNC PD CPRE CPREB VDD VSS gm_in_max
xc7 G7 G7 OUT YS VBN VBNC PD PDB CPRE VDD VSS rgc_cell_max
.ends core_max
