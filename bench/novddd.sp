Witmin with the logic supply absent: VDD ramps up with VDDD at 0 V and every logic input low, then the supply current and the levels of PD, PDMIN, PDMAX and PRE are taken once settled
.include $ROOT/cells/core.spice
.include $ROOT/cells/witmin.spice
.include $ROOT/bench/include/inputs.sp

* LOGIC OUTPUTS
* Every level-shifter input sits at 0 V through 1 kOhm, as the outputs of the unpowered logic would.
vpdlv pd_drv 0 0
vprelv pre_drv 0 0
vcprelv cpre_drv 0 0
vpdminlv pdmin_drv 0 0
vpdmaxlv pdmax_drv 0 0
rpdlv pd_drv PD_LV 1k
rprelv pre_drv PRE_LV 1k
rcprelv cpre_drv CPRE_LV 1k
rpdminlv pdmin_drv PDMIN_LV 1k
rpdmaxlv pdmax_drv PDMAX_LV 1k

* SUPPLIES
* VDD ramps from 0 V in 10 us and VDDD stays at 0 V, its regulator being off.
vdd VDD 0 pwl(0 0 10u {vdd})
vddd VDDD 0 0

* REFERENCE CURRENT
* The bench mirror of supplies.sp, ramped with VDD.
vref VREF 0 pwl(0 0 10u {vdd})
iref nref 0 pwl(0 0 10u 10u)
xrefd nref nref VREF VREF sg13_hv_pmos w=8u l=2u
xrefm ibias_meter nref VREF VREF sg13_hv_pmos w=8u l=2u
vibias ibias_meter IBIAS 0

* MACRO AND SAMPLING CAPACITOR
xdut VIN0 VIN1 VIN2 VIN3 VIN4 VIN5 VIN6 VIN7 OUT FLAG0 FLAG1 FLAG2 FLAG3 FLAG4 FLAG5 FLAG6 FLAG7 IBIAS PD_LV PRE_LV CPRE_LV PDMIN_LV PDMAX_LV VDD VDDD 0 witmin
xload OUT 0 cap_cmim w=36.5u l=36.5u

* INPUTS
* The column outputs come up with VDD to 1.8 to 2.0 V, channel 3 lowest, as in the power-down bench.
vsrc0 src0 0 pwl(0 0 10u 1.9)
vsrc1 src1 0 pwl(0 0 10u 1.95)
vsrc2 src2 0 pwl(0 0 10u 2.0)
vsrc3 src3 0 pwl(0 0 10u 1.8)
vsrc4 src4 0 pwl(0 0 10u 1.85)
vsrc5 src5 0 pwl(0 0 10u 1.9)
vsrc6 src6 0 pwl(0 0 10u 1.95)
vsrc7 src7 0 pwl(0 0 10u 2.0)

.control
save v(vdd) v(xdut.pd) v(xdut.pre) v(xdut.pdmin) v(xdut.pdmax) i(vdd) i(vddd)
tran 10n 100u 0 50n

* SETTLED WINDOW
* The current still falls after 80 us while leakage charges the high-impedance nodes of
* power-down (to 5.3 nA at fast and 0.1 nA at typical after 1 ms), so the window reads high.
* Each measure starts from an impossible value, because a failed meas keeps the old one.
let unset = 1e9
let idd = unset
let iddd = unset
let supply = unset
let pd = unset
let pre = unset
let pdmin = unset
let pdmax = unset
meas tran idd avg i(vdd) from=80u to=100u
meas tran iddd avg i(vddd) from=80u to=100u
meas tran supply avg v(vdd) from=80u to=100u
meas tran pd avg v(xdut.pd) from=80u to=100u
meas tran pre avg v(xdut.pre) from=80u to=100u
meas tran pdmin avg v(xdut.pdmin) from=80u to=100u
meas tran pdmax avg v(xdut.pdmax) from=80u to=100u
if idd = unset | iddd = unset | supply = unset | pd = unset | pre = unset | pdmin = unset | pdmax = unset
  echo "novddd: a measure of the settled window failed"
  quit 1
end

let idd_na = -idd*1e9
let iddd_na = -iddd*1e9
let pd_drop_v = supply - pd
let pre_v = pre
let arrays_drop_v = supply - pdmin
let pdmax_drop_v = supply - pdmax
if abs(pdmax_drop_v) gt abs(arrays_drop_v)
  let arrays_drop_v = pdmax_drop_v
end
echo "idd_na = $&idd_na"
echo "iddd_na = $&iddd_na"
echo "pd_drop_v = $&pd_drop_v"
echo "pre_v = $&pre_v"
echo "arrays_drop_v = $&arrays_drop_v"
.endc
.end
