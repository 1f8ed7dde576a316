* PERIPHERY
* Everything of witmin but the two arrays and their shunts, for the benches that rebuild the
* macro to open a loop. Keep it equal to witmin.
xbiasmax VBR PDMAX PDMAXB VDD 0 bias_max
xbias IBIAS VBP VBN VBNC VBS PD PDB VDD 0 bias
xpdpre VBP VBN VBNC VBS PD PDB PRE PREB CPRE VDD 0 pd_pre
xibgate VBP VBN VBPM VBNM PDMIN PDMINB PDMAX PDMAXB VDD 0 ib_gate
xlpd PD_LV PD PDB VDDD_OFF 0 VDDD VDD 0 level_up
xlpre PRE_LV PRE PREB 0 VDDD_OFF VDDD VDD 0 level_up
xlcpre CPRE_LV CPRE CPREB 0 VDDD_OFF VDDD VDD 0 level_up
xlpdmin PDMIN_LV PDMIN PDMINB VDDD_OFF 0 VDDD VDD 0 level_up
xlpdmax PDMAX_LV PDMAX PDMAXB VDDD_OFF 0 VDDD VDD 0 level_up
xvs VDDD VDDD_OFF PD VDD 0 vddd_sense
xfbias VBS VBF PDMIN VDD 0 flag_bias
xflag0 FD0 FLAG0 VBF PDMIN PDMINB VDDD VDD 0 flag
xflag1 FD1 FLAG1 VBF PDMIN PDMINB VDDD VDD 0 flag
xflag2 FD2 FLAG2 VBF PDMIN PDMINB VDDD VDD 0 flag
xflag3 FD3 FLAG3 VBF PDMIN PDMINB VDDD VDD 0 flag
xflag4 FD4 FLAG4 VBF PDMIN PDMINB VDDD VDD 0 flag
xflag5 FD5 FLAG5 VBF PDMIN PDMINB VDDD VDD 0 flag
xflag6 FD6 FLAG6 VBF PDMIN PDMINB VDDD VDD 0 flag
xflag7 FD7 FLAG7 VBF PDMIN PDMINB VDDD VDD 0 flag
xload OUT 0 cap_cmim w=36.5u l=36.5u
.include $ROOT/bench/include/flag_loads.sp
