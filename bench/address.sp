Witmin winner address in a flat field: the logic wakes the macro for three rows with all eight inputs equal
.include $ROOT/cells/core.spice
.include $ROOT/cells/witmin.spice
.include $ROOT/bench/include/fixture.sp
.include $ROOT/bench/include/clock.sp
.include $ROOT/bench/include/sequencer.sp
.include $ROOT/bench/include/minimum.sp

* ROWS
* Every 900 ns the macro is enabled for 750 ns. Inputs move in the middle of power-down. The
* address of the scan rows is read in the scan bench.
*   row   inputs      level
*   1     all eight   0.80
*   2     all eight   1.30
*   3     all eight   1.80
ven en_drv 0 pwl(0 0 100n 0 102n {vddd} 850n {vddd} 852n 0 1000n 0 1002n {vddd}
+ 1750n {vddd} 1752n 0 1900n 0 1902n {vddd} 2650n {vddd} 2652n 0)
ren en_drv EN 1k

* INPUTS
* The inputs start at 1.8 V and fall to row 1's level at 50 ns, in the first power-down: with all
* eight at 0.8 V the operating point at slow failed gmin and source stepping and was taken by
* ngspice's transient fallback.
vsrc0 src0 0 pwl(0 1.8 50n 1.8 52n 0.8 925n 0.8 927n 1.3 1825n 1.3 1827n 1.8)
vsrc1 src1 0 pwl(0 1.8 50n 1.8 52n 0.8 925n 0.8 927n 1.3 1825n 1.3 1827n 1.8)
vsrc2 src2 0 pwl(0 1.8 50n 1.8 52n 0.8 925n 0.8 927n 1.3 1825n 1.3 1827n 1.8)
vsrc3 src3 0 pwl(0 1.8 50n 1.8 52n 0.8 925n 0.8 927n 1.3 1825n 1.3 1827n 1.8)
vsrc4 src4 0 pwl(0 1.8 50n 1.8 52n 0.8 925n 0.8 927n 1.3 1825n 1.3 1827n 1.8)
vsrc5 src5 0 pwl(0 1.8 50n 1.8 52n 0.8 925n 0.8 927n 1.3 1825n 1.3 1827n 1.8)
vsrc6 src6 0 pwl(0 1.8 50n 1.8 52n 0.8 925n 0.8 927n 1.3 1825n 1.3 1827n 1.8)
vsrc7 src7 0 pwl(0 1.8 50n 1.8 52n 0.8 925n 0.8 927n 1.3 1825n 1.3 1827n 1.8)

.control
set wr_singlescale
set wr_vecnames
save v(en) v(ready) v(valid) v(multi) v(win0) v(win1) v(win2) v(out) v(vin0) v(vin1) v(vin2) v(vin3) v(vin4) v(vin5) v(vin6) v(vin7) v(flag0) v(flag1) v(flag2) v(flag3) v(flag4) v(flag5) v(flag6) v(flag7)
tran 0.5n 2750n 0 1n
wrdata address.data v(en) v(ready) v(valid) v(multi) v(win0) v(win1) v(win2) v(out) v(vin0) v(vin1) v(vin2) v(vin3) v(vin4) v(vin5) v(vin6) v(vin7) v(flag0) v(flag1) v(flag2) v(flag3) v(flag4) v(flag5) v(flag6) v(flag7)
.endc
.end
