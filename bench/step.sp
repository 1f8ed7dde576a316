Witmin step settling: 0.4 V steps of the lowest input up and down at 0.8 to 1.2 V and at 1.4 to 1.8 V
.include $ROOT/cells/core.spice
.include $ROOT/cells/witmin.spice
.include $ROOT/bench/include/fixture.sp
.include $ROOT/bench/include/clock.sp
.include $ROOT/bench/include/sequencer.sp

* ENABLE
ven en_drv 0 pwl(0 0 100n 0 102n {vddd})
ren en_drv EN 1k

* INPUTS
* Channel 3 is the lowest and steps at 1.0, 1.6, 2.8 and 3.4 us, which are measured. The move
* from 0.8 to 1.4 V at 2.2 us only changes range, and the other inputs move with it, after the
* settling window of the edge at 1.6 us: their edges couple into OUT in the drawn core. The
* runner-up, channel 4, stays 50 mV above the top of each range.
vsrc3 src3 0 pwl(0 0.8 1000n 0.8 1002n 1.2 1600n 1.2 1602n 0.8 2200n 0.8 2202n 1.4
+ 2800n 1.4 2802n 1.8 3400n 1.8 3402n 1.4)
vsrc4 src4 0 pwl(0 1.25 2200n 1.25 2202n 1.85)
vsrc0 src0 0 pwl(0 1.3 2200n 1.3 2202n 1.9)
vsrc1 src1 0 pwl(0 1.35 2200n 1.35 2202n 1.95)
vsrc2 src2 0 pwl(0 1.4 2200n 1.4 2202n 2.0)
vsrc5 src5 0 pwl(0 1.45 2200n 1.45 2202n 2.05)
vsrc6 src6 0 pwl(0 1.5 2200n 1.5 2202n 2.1)
vsrc7 src7 0 pwl(0 1.55 2200n 1.55 2202n 2.15)

.control
set wr_singlescale
set wr_vecnames
save v(vin3) v(out) v(ready)
tran 0.5n 4000n 0 1n
wrdata step.data v(vin3) v(out)

* The sequencer must have woken the macro before the first step.
meas tran ready_at when v(ready)=0.6 rise=1
if ready_at > 900n
  echo "step: the sequencer was not ready before the first step"
  quit 1
end
let ready_ns = (ready_at - 100n)*1e9
echo "ready_ns = $&ready_ns"
.endc
.end
