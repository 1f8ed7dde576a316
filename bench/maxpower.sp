Witmin maximum-mode active power: every input at 1.2 V, power of VDD, VDDD and the 10 uA reference taken from VDD, averaged over 200 ns once the macro has settled
.include $ROOT/cells/core.spice
.include $ROOT/cells/witmin.spice
.include $ROOT/bench/include/fixture.sp
.include $ROOT/bench/include/clock.sp
.include $ROOT/bench/include/sequencer.sp
.include $ROOT/bench/include/maximum.sp

* ENABLE
ven en_drv 0 pwl(0 0 100n 0 102n {vddd})
ren en_drv EN 1k

* INPUTS
vsrc0 src0 0 1.2
vsrc1 src1 0 1.2
vsrc2 src2 0 1.2
vsrc3 src3 0 1.2
vsrc4 src4 0 1.2
vsrc5 src5 0 1.2
vsrc6 src6 0 1.2
vsrc7 src7 0 1.2

.control
save v(out) v(ready) v(pdmax_lv) v(vdd) v(vddd) i(vdd) i(vddd) i(vibias)
tran 0.5n 1000n 0 1n
meas tran ready_at when v(ready)=0.6 rise=1
meas tran out_at_end find v(out) at=1000n
let pdmax_at = 1
meas tran pdmax_at find v(pdmax_lv) at=900n
meas tran idd avg i(vdd) from=800n to=1000n
meas tran iddd avg i(vddd) from=800n to=1000n
meas tran iref avg i(vibias) from=800n to=1000n
meas tran supply avg v(vdd) from=800n to=1000n
meas tran logic_supply avg v(vddd) from=800n to=1000n
if ready_at gt 800n
  echo "maxpower: the sequencer was not ready before the averaging window"
  quit 1
end
if pdmax_at gt 0.3
  echo "maxpower: the maximum array is not awake in the averaging window"
  quit 1
end
if abs(out_at_end - 1.2) gt 0.03
  echo "maxpower: OUT is not following the inputs"
  quit 1
end
let power = (iref - idd)*supply - iddd*logic_supply
let power_mw = power*1000
let idd_ua = -idd*1e6
let iref_ua = iref*1e6
echo "power_mw = $&power_mw"
echo "idd_ua = $&idd_ua"
echo "iref_ua = $&iref_ua"
.endc
.end
