Witmin row scan: the sequencer wakes the macro for eight rows with power-down between them, each channel the lowest once, and the logic reads its winner address
.include $ROOT/cells/core.spice
.include $ROOT/cells/witmin.spice
.include $ROOT/bench/include/fixture.sp
.include $ROOT/bench/include/clock.sp
.include $ROOT/bench/include/sequencer.sp
.include $ROOT/bench/include/minimum.sp

* ROWS
* Every 850 ns the macro is enabled for 700 ns. Inputs move in the middle of power-down.
*   row   lowest channel   level   runner-up (+50 mV)
*   1     3                0.80    6
*   2     6                1.80    1
*   3     0                1.10    3
*   4     5                1.50    0
*   5     1                0.95    4
*   6     7                1.65    2
*   7     2                1.30    5
*   8     4                1.20    7
ven en_drv 0 pwl(0 0 100n 0 102n {vddd} 800n {vddd} 802n 0 950n 0 952n {vddd} 1650n {vddd} 1652n 0
+ 1800n 0 1802n {vddd} 2500n {vddd} 2502n 0 2650n 0 2652n {vddd} 3350n {vddd} 3352n 0
+ 3500n 0 3502n {vddd} 4200n {vddd} 4202n 0 4350n 0 4352n {vddd} 5050n {vddd} 5052n 0
+ 5200n 0 5202n {vddd} 5900n {vddd} 5902n 0 6050n 0 6052n {vddd} 6750n {vddd} 6752n 0)
ren en_drv EN 1k

* INPUTS
vsrc0 src0 0 pwl(0 0.9 875n 0.9 877n 1.9 1725n 1.9 1727n 1.1 2575n 1.1 2577n 1.55 3425n 1.55 3427n 1.05
+ 4275n 1.05 4277n 1.75 5125n 1.75 5127n 1.4 5975n 1.4 5977n 1.3)
vsrc1 src1 0 pwl(0 0.95 875n 0.95 877n 1.85 1725n 1.85 1727n 1.2 2575n 1.2 2577n 1.6 3425n 1.6 3427n 0.95
+ 4275n 0.95 4277n 1.8 5125n 1.8 5127n 1.45 5975n 1.45 5977n 1.35)
vsrc2 src2 0 pwl(0 1.0 875n 1.0 877n 1.95 1725n 1.95 1727n 1.25 2575n 1.25 2577n 1.65 3425n 1.65 3427n 1.1
+ 4275n 1.1 4277n 1.7 5125n 1.7 5127n 1.3 5975n 1.3 5977n 1.4)
vsrc3 src3 0 pwl(0 0.8 875n 0.8 877n 2.0 1725n 2.0 1727n 1.15 2575n 1.15 2577n 1.7 3425n 1.7 3427n 1.15
+ 4275n 1.15 4277n 1.85 5125n 1.85 5127n 1.5 5975n 1.5 5977n 1.45)
vsrc4 src4 0 pwl(0 1.05 875n 1.05 877n 2.05 1725n 2.05 1727n 1.3 2575n 1.3 2577n 1.75 3425n 1.75 3427n 1.0
+ 4275n 1.0 4277n 1.9 5125n 1.9 5127n 1.55 5975n 1.55 5977n 1.2)
vsrc5 src5 0 pwl(0 1.1 875n 1.1 877n 2.1 1725n 2.1 1727n 1.35 2575n 1.35 2577n 1.5 3425n 1.5 3427n 1.2
+ 4275n 1.2 4277n 1.95 5125n 1.95 5127n 1.35 5975n 1.35 5977n 1.5)
vsrc6 src6 0 pwl(0 0.85 875n 0.85 877n 1.8 1725n 1.8 1727n 1.4 2575n 1.4 2577n 1.8 3425n 1.8 3427n 1.25
+ 4275n 1.25 4277n 2.0 5125n 2.0 5127n 1.6 5975n 1.6 5977n 1.55)
vsrc7 src7 0 pwl(0 1.15 875n 1.15 877n 2.15 1725n 2.15 1727n 1.45 2575n 1.45 2577n 1.85 3425n 1.85 3427n 1.3
+ 4275n 1.3 4277n 1.65 5125n 1.65 5127n 1.65 5975n 1.65 5977n 1.25)

.control
set wr_singlescale
set wr_vecnames
save v(ready) v(out) v(vin0) v(vin1) v(vin2) v(vin3) v(vin4) v(vin5) v(vin6) v(vin7) v(en) v(valid) v(multi) v(win0) v(win1) v(win2) v(flag0) v(flag1) v(flag2) v(flag3) v(flag4) v(flag5) v(flag6) v(flag7)
tran 0.5n 6850n 0 1n
wrdata scan.data v(ready) v(out) v(vin0) v(vin1) v(vin2) v(vin3) v(vin4) v(vin5) v(vin6) v(vin7) v(en) v(valid) v(multi) v(win0) v(win1) v(win2) v(flag0) v(flag1) v(flag2) v(flag3) v(flag4) v(flag5) v(flag6) v(flag7)
.endc
.end
