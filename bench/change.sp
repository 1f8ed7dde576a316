Witmin winner change: the lowest input steps 100 mV up so that the runner-up 50 mV above takes over, and back, at 0.8 V and at 1.8 V
.include $ROOT/cells/core.spice
.include $ROOT/cells/witmin.spice
.include $ROOT/bench/include/fixture.sp
.include $ROOT/bench/include/clock.sp
.include $ROOT/bench/include/sequencer.sp
.include $ROOT/bench/include/minimum.sp

* ENABLE
ven en_drv 0 pwl(0 0 100n 0 102n {vddd})
ren en_drv EN 1k

* INPUTS
* Channel 3 wins at L and steps to L + 100 mV at 1.0 and 4.6 us, so that channel 4 at
* L + 50 mV takes over, and steps back at 2.2 and 5.8 us. L is 0.8 V, then 1.8 V. Every
* input moves up 1 V at 3.4 us, which only changes range and is not measured. The 1.2 us
* between edges leave room for a handover slower than the row's limit to be measured.
vsrc3 src3 0 pwl(0 0.8 1000n 0.8 1002n 0.9 2200n 0.9 2202n 0.8 3400n 0.8 3402n 1.8
+ 4600n 1.8 4602n 1.9 5800n 1.9 5802n 1.8)
vsrc4 src4 0 pwl(0 0.85 3400n 0.85 3402n 1.85)
vsrc0 src0 0 pwl(0 0.95 3400n 0.95 3402n 1.95)
vsrc1 src1 0 pwl(0 1.0 3400n 1.0 3402n 2.0)
vsrc2 src2 0 pwl(0 1.05 3400n 1.05 3402n 2.05)
vsrc5 src5 0 pwl(0 1.1 3400n 1.1 3402n 2.1)
vsrc6 src6 0 pwl(0 1.15 3400n 1.15 3402n 2.15)
vsrc7 src7 0 pwl(0 1.2 3400n 1.2 3402n 2.2)

.control
set wr_singlescale
set wr_vecnames
save v(vin3) v(out) v(ready)
tran 0.5n 7000n 0 1n
wrdata change.data v(vin3) v(out)

* The sequencer must have woken the macro before the first edge.
meas tran ready_at when v(ready)=0.6 rise=1
if ready_at > 900n
  echo "change: the sequencer was not ready before the first edge"
  quit 1
end
let ready_ns = (ready_at - 100n)*1e9
echo "ready_ns = $&ready_ns"
.endc
.end
