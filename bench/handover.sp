Witmin handover: the lowest input steps 100 mV up so that the runner-up 50 mV above takes over, and back 3 us later, at 0.8 V, then 1.3 V, then 1.8 V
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
* Channel 3 wins at L and steps to L + 100 mV at 1.0, 8.2 and 15.4 us, so that channel 4 at
* L + 50 mV takes over, and steps back 3 us later. L is 0.8, 1.3 and 1.8 V. Every input moves
* up 0.5 V at 7.0 and 14.2 us, which only changes range, 1.2 us ahead of the next edge so
* that channel 4 has lost for a while when it must take over.
vsrc3 src3 0 pwl(0 0.8 1000n 0.8 1002n 0.9 4000n 0.9 4002n 0.8 7000n 0.8 7002n 1.3
+ 8200n 1.3 8202n 1.4 11200n 1.4 11202n 1.3 14200n 1.3 14202n 1.8
+ 15400n 1.8 15402n 1.9 18400n 1.9 18402n 1.8)
vsrc4 src4 0 pwl(0 0.85 7000n 0.85 7002n 1.35 14200n 1.35 14202n 1.85)
vsrc0 src0 0 pwl(0 0.95 7000n 0.95 7002n 1.45 14200n 1.45 14202n 1.95)
vsrc1 src1 0 pwl(0 1.0 7000n 1.0 7002n 1.5 14200n 1.5 14202n 2.0)
vsrc2 src2 0 pwl(0 1.05 7000n 1.05 7002n 1.55 14200n 1.55 14202n 2.05)
vsrc5 src5 0 pwl(0 1.1 7000n 1.1 7002n 1.6 14200n 1.6 14202n 2.1)
vsrc6 src6 0 pwl(0 1.15 7000n 1.15 7002n 1.65 14200n 1.65 14202n 2.15)
vsrc7 src7 0 pwl(0 1.2 7000n 1.2 7002n 1.7 14200n 1.7 14202n 2.2)

.control
set wr_singlescale
set wr_vecnames
save v(vin0) v(vin1) v(vin2) v(vin3) v(vin4) v(vin5) v(vin6) v(vin7) v(out) v(ready)
tran 0.5n 21400n 0 1n
wrdata handover.data v(out) v(vin0) v(vin1) v(vin2) v(vin3) v(vin4) v(vin5) v(vin6) v(vin7)

* WAKE
* The sequencer must have woken the macro before the first edge. A failed meas leaves the
* value set here, which fails the check.
let ready_at = 0
meas tran ready_at when v(ready)=0.6 rise=1
if ready_at < 100n or ready_at > 900n
  echo "handover: the sequencer was not ready before the first edge"
  quit 1
end
let ready_ns = (ready_at - 100n)*1e9
echo "ready_ns = $&ready_ns"
.endc
.end
