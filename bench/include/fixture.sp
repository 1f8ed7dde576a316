.include $ROOT/bench/include/supplies.sp
.include $ROOT/bench/include/inputs.sp

* MACRO AND SAMPLING CAPACITOR
xdut VIN0 VIN1 VIN2 VIN3 VIN4 VIN5 VIN6 VIN7 OUT FLAG0 FLAG1 FLAG2 FLAG3 FLAG4 FLAG5 FLAG6 FLAG7 IBIAS PD_LV PRE_LV CPRE_LV PDMIN_LV PDMAX_LV VDD VDDD 0 witmin
xload OUT 0 cap_cmim w=36.5u l=36.5u

.include $ROOT/bench/include/flag_loads.sp
