Witmin wake-up: enable to OUT within 4 mV, three rows with power-down between them, the winner of each row lost the row before
.include $ROOT/cells/core.spice
.include $ROOT/cells/witmin.spice
.include $ROOT/bench/include/fixture.sp
.include $ROOT/bench/include/clock.sp
.include $ROOT/bench/include/sequencer.sp
.include $ROOT/bench/include/minimum.sp

* ENABLE
* Rows start at 100 ns, 1.3 us and 2.5 us and end 900 ns later.
ven en_drv 0 pwl(0 0 100n 0 102n {vddd} 1000n {vddd} 1002n 0
+ 1300n 0 1302n {vddd} 2200n {vddd} 2202n 0 2500n 0 2502n {vddd} 3400n {vddd} 3402n 0)
ren en_drv EN 1k

* INPUTS
* Inputs move during power-down at 1.1 us and 2.3 us, with 2 ns edges.
* Row 1: channel 2 lowest at 1.8 V. Row 2: channel 5 at 0.8 V. Row 3: channel 2 at 0.8 V, channel 5 at 1.8 V.
vsrc0 src0 0 pwl(0 1.95 1100n 1.95 1102n 1.2 2300n 1.2 2302n 1.3)
vsrc1 src1 0 pwl(0 1.95 1100n 1.95 1102n 1.3 2300n 1.3 2302n 1.1)
vsrc2 src2 0 pwl(0 1.8 1100n 1.8 1102n 1.5 2300n 1.5 2302n 0.8)
vsrc3 src3 0 pwl(0 1.85 1100n 1.85 1102n 1.6 2300n 1.6 2302n 0.85)
vsrc4 src4 0 pwl(0 1.9 1100n 1.9 1102n 1.7 2300n 1.7 2302n 1.0)
vsrc5 src5 0 pwl(0 1.9 1100n 1.9 1102n 0.8 2300n 0.8 2302n 1.8)
vsrc6 src6 0 pwl(0 1.95 1100n 1.95 1102n 0.85 2300n 0.85 2302n 1.5)
vsrc7 src7 0 pwl(0 1.95 1100n 1.95 1102n 1.0 2300n 1.0 2302n 1.6)

.control
set wr_singlescale
set wr_vecnames
save v(en) v(out) v(ready)
tran 0.5n 3400n 0 1n
wrdata wake.data v(en) v(out) v(ready)

* The sequencer must have run: ready rises once in each row, about 225 ns after enable.
meas tran ready_1 when v(ready)=0.6 rise=1
meas tran ready_2 when v(ready)=0.6 rise=2
meas tran ready_3 when v(ready)=0.6 rise=3
let ready_1_ns = (ready_1 - 100n)*1e9
let ready_2_ns = (ready_2 - 1300n)*1e9
let ready_3_ns = (ready_3 - 2500n)*1e9
echo "ready_1_ns = $&ready_1_ns"
echo "ready_2_ns = $&ready_2_ns"
echo "ready_3_ns = $&ready_3_ns"
.endc
.end
