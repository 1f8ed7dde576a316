Witmin maximum-mode step settling: 0.4 V steps of the highest input up and down at 1.2 to 1.6 V and at 1.4 to 1.8 V, channel 3 the highest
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
* Channel 3 is the highest and steps at 1.0, 1.6, 2.8 and 3.4 us, which are measured. The move
* from 1.2 to 1.4 V at 2.2 us only changes range, and the other inputs move with it, after the
* settling window of the edge at 1.6 us. The runner-up, channel 4, stays 50 mV below the bottom
* of each range.
vsrc3 src3 0 pwl(0 1.2 1000n 1.2 1002n 1.6 1600n 1.6 1602n 1.2 2200n 1.2 2202n 1.4
+ 2800n 1.4 2802n 1.8 3400n 1.8 3402n 1.4)
vsrc4 src4 0 pwl(0 1.15 2200n 1.15 2202n 1.35)
vsrc5 src5 0 pwl(0 1.1 2200n 1.1 2202n 1.3)
vsrc6 src6 0 pwl(0 1.05 2200n 1.05 2202n 1.25)
vsrc7 src7 0 pwl(0 1.0 2200n 1.0 2202n 1.2)
vsrc0 src0 0 pwl(0 0.95 2200n 0.95 2202n 1.15)
vsrc1 src1 0 pwl(0 0.9 2200n 0.9 2202n 1.1)
vsrc2 src2 0 pwl(0 0.85 2200n 0.85 2202n 1.05)

.control
set wr_singlescale
set wr_vecnames
save v(vin3) v(out) v(ready) v(pdmax_lv)
tran 0.5n 4000n 0 1n
wrdata step.data v(vin3) v(out)

* WAKE
* The sequencer must have woken the maximum array before the first step. A failed meas leaves
* the value set here, which fails the check.
let ready_at = 0
let pdmax_at = 1
meas tran ready_at when v(ready)=0.6 rise=1
meas tran pdmax_at find v(pdmax_lv) at=900n
if ready_at lt 100n | ready_at gt 900n | pdmax_at gt 0.3
  echo "maxstep: the sequencer did not wake the maximum array before the first step"
  quit 1
end
let ready_ns = (ready_at - 100n)*1e9
echo "ready_ns = $&ready_ns"
.endc
.end
