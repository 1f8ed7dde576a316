Witmin power-down current: an active row at 1.8 V, then enable drops and the supply current is averaged once power-down has settled
.include $ROOT/cells/core.spice
.include $ROOT/cells/witmin.spice
.include $ROOT/bench/include/fixture.sp
.include $ROOT/bench/include/clock.sp
.include $ROOT/bench/include/sequencer.sp
.include $ROOT/bench/include/minimum.sp

* ENABLE
* Active from 100 ns to 1 us, then power-down. OUT is left at 1.8 V, the case in which the
* followers would conduct from VDD if their drains were not opened.
ven en_drv 0 pwl(0 0 100n 0 102n {vddd} 1000n {vddd} 1002n 0)
ren en_drv EN 1k

* INPUTS
vsrc0 src0 0 1.9
vsrc1 src1 0 1.95
vsrc2 src2 0 2.0
vsrc3 src3 0 1.8
vsrc4 src4 0 1.85
vsrc5 src5 0 1.9
vsrc6 src6 0 1.95
vsrc7 src7 0 2.0

.control
save v(out) v(ready) v(xdut.pd) i(vdd) i(vddd)
tran 0.5n 4000n 0 2n
meas tran ready_at when v(ready)=0.6 rise=1
meas tran out_active find v(out) at=950n
meas tran idd_active avg i(vdd) from=900n to=1000n
meas tran pd_at when v(xdut.pd)=1.5 rise=1 td=1000n
meas tran idd avg i(vdd) from=3000n to=4000n
meas tran iddd avg i(vddd) from=3000n to=4000n
if abs(out_active - 1.8) > 0.03
  echo "pdcurrent: the row before power-down did not select 1.8 V"
  quit 1
end
if ready_at > 900n
  echo "pdcurrent: the sequencer was not ready before power-down"
  quit 1
end
let idd_na = -(idd + iddd)*1e9
let idd_active_ua = -idd_active*1e6
let pd_after_ns = (pd_at - 1000n)*1e9
echo "idd_active_ua = $&idd_active_ua"
echo "pd_after_ns = $&pd_after_ns"
echo "idd_na = $&idd_na"
.endc
.end
