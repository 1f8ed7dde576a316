* Witmin: the lowest of eight inputs onto the ADC sampling capacitor, or the highest in the maximum mode.
.subckt witmin VIN0 VIN1 VIN2 VIN3 VIN4 VIN5 VIN6 VIN7 OUT FLAG0 FLAG1 FLAG2 FLAG3 FLAG4 FLAG5 FLAG6 FLAG7 IBIAS PD_LV PRE_LV CPRE_LV PDMIN_LV PDMAX_LV VDD VDDD VSS
* MINIMUM ARRAY
xcore VIN0 VIN1 VIN2 VIN3 VIN4 VIN5 VIN6 VIN7 OUT YS FD0 FD1 FD2 FD3 FD4 FD5 FD6 FD7 VBPM VBN PDMIN PDMINB CPRE CPREB VDD VSS core
xshunt YS OUT VBS VBNC PDMIN VSS shunt

* MAXIMUM ARRAY
xcoremax VIN0 VIN1 VIN2 VIN3 VIN4 VIN5 VIN6 VIN7 OUT YSM VBNM VBNC VBP PDMAX PDMAXB CPRE CPREB VDD VSS core_max
xshuntmax YSM OUT VBR PDMAXB VDD VSS shunt_max
xbiasmax VBR PDMAX PDMAXB VDD VSS bias_max

* BIAS
xbias IBIAS VBP VBN VBNC VBS PD PDB VDD VSS bias
xpdpre VBP VBN VBNC VBS PD PDB PRE PREB CPRE VDD VSS pd_pre
xibgate VBP VBN VBPM VBNM PDMIN PDMINB PDMAX PDMAXB VDD VSS ib_gate

* LEVEL SHIFTERS
xlpd PD_LV PD PDB VDDD_OFF VSS VDDD VDD VSS level_up
xlpre PRE_LV PRE PREB VSS VDDD_OFF VDDD VDD VSS level_up
xlcpre CPRE_LV CPRE CPREB VSS VDDD_OFF VDDD VDD VSS level_up
xlpdmin PDMIN_LV PDMIN PDMINB VDDD_OFF VSS VDDD VDD VSS level_up
xlpdmax PDMAX_LV PDMAX PDMAXB VDDD_OFF VSS VDDD VDD VSS level_up
xvs VDDD VDDD_OFF PD VDD VSS vddd_sense

* WINNER FLAGS
xfbias VBS VBF PDMIN VDD VSS flag_bias
xflag0 FD0 FLAG0 VBF PDMIN PDMINB VDDD VDD VSS flag
xflag1 FD1 FLAG1 VBF PDMIN PDMINB VDDD VDD VSS flag
xflag2 FD2 FLAG2 VBF PDMIN PDMINB VDDD VDD VSS flag
xflag3 FD3 FLAG3 VBF PDMIN PDMINB VDDD VDD VSS flag
xflag4 FD4 FLAG4 VBF PDMIN PDMINB VDDD VDD VSS flag
xflag5 FD5 FLAG5 VBF PDMIN PDMINB VDDD VDD VSS flag
xflag6 FD6 FLAG6 VBF PDMIN PDMINB VDDD VDD VSS flag
xflag7 FD7 FLAG7 VBF PDMIN PDMINB VDDD VDD VSS flag
.ends witmin
