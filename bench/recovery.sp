Witmin recovery from inputs outside the range: rows with the lowest input at 0.3 V or 2.3 V, each followed by a normal row, with and without power-down between them
.include $ROOT/cells/core.spice
.include $ROOT/cells/witmin.spice
.include $ROOT/bench/include/fixture.sp
.include $ROOT/bench/include/clock.sp
.include $ROOT/bench/include/sequencer.sp
.include $ROOT/bench/include/minimum.sp

* ROWS
*   row   enabled          channel 3, the lowest
*   1     100 to 800 ns    0.3 V
*   2     950 to 1650 ns   1.8 V
*   3     1800 to 2500 ns  2.3 V
*   4     2650 to 3350 ns  0.8 V
*   5     3500 to 4900 ns  0.3 V, then 1.8 V from 4200 ns while awake
*   6     5050 to 6450 ns  2.3 V, then 0.8 V from 5750 ns while awake
* Rows 2, 4, 5 and 6 end in range and are judged.
ven en_drv 0 pwl(0 0 100n 0 102n {vddd} 800n {vddd} 802n 0 950n 0 952n {vddd} 1650n {vddd} 1652n 0
+ 1800n 0 1802n {vddd} 2500n {vddd} 2502n 0 2650n 0 2652n {vddd} 3350n {vddd} 3352n 0
+ 3500n 0 3502n {vddd} 4900n {vddd} 4902n 0 5050n 0 5052n {vddd} 6450n {vddd} 6452n 0)
ren en_drv EN 1k

* INPUTS
* The other sources sit on top of channel 3, so the runner-up stays 50 mV above it.
vsrc3 src3 0 pwl(0 0.3 875n 0.3 877n 1.8 1725n 1.8 1727n 2.3 2575n 2.3 2577n 0.8
+ 3425n 0.8 3427n 0.3 4200n 0.3 4202n 1.8 4975n 1.8 4977n 2.3 5750n 2.3 5752n 0.8)
vsrc4 src4 src3 0.05
vsrc5 src5 src3 0.1
vsrc6 src6 src3 0.15
vsrc7 src7 src3 0.2
vsrc0 src0 src3 0.25
vsrc1 src1 src3 0.3
vsrc2 src2 src3 0.35

.control
set wr_singlescale
set wr_vecnames
save v(ready) v(out) v(vin0) v(vin1) v(vin2) v(vin3) v(vin4) v(vin5) v(vin6) v(vin7)
tran 0.5n 6550n 0 1n
wrdata recovery.data v(ready) v(out) v(vin0) v(vin1) v(vin2) v(vin3) v(vin4) v(vin5) v(vin6) v(vin7)
.endc
.end
