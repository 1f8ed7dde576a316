* SUPPLIES
vdd VDD 0 {vdd}
vddd VDDD 0 {vddd}

* REFERENCE CURRENT
* A bench PMOS mirror on its own rail, so that IBIAS has a real output resistance and its
* current stops when the macro opens the reference in power-down.
vref VREF 0 {vdd}
.param ibias=10u
iref nref 0 {ibias}
xrefd nref nref VREF VREF sg13_hv_pmos w=8u l=2u
xrefm ibias_meter nref VREF VREF sg13_hv_pmos w=8u l=2u
vibias ibias_meter IBIAS 0
