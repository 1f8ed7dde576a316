Witmin mode change: a row in the minimum mode, two rows in the maximum mode and one back in the minimum mode, with power-down between rows, the winner of each row a channel that lost the row before
.include $ROOT/cells/core.spice
.include $ROOT/cells/witmin.spice
.include $ROOT/bench/include/fixture.sp
.include $ROOT/bench/include/clock.sp
.include $ROOT/bench/include/sequencer.sp

* ENABLE AND MODE
* Rows start at 100 ns, 1.3 us, 2.5 us and 3.7 us and end 900 ns later. The mode moves in the
* middle of each power-down, before the request that takes it.
ven en_drv 0 pwl(0 0 100n 0 102n {vddd} 1000n {vddd} 1002n 0
+ 1300n 0 1302n {vddd} 2200n {vddd} 2202n 0 2500n 0 2502n {vddd} 3400n {vddd} 3402n 0
+ 3700n 0 3702n {vddd} 4600n {vddd} 4602n 0)
ren en_drv EN 1k
vmode mode_drv 0 pwl(0 0 1150n 0 1152n {vddd} 3550n {vddd} 3552n 0)
rmode mode_drv MODE 1k

* INPUTS
* Inputs move in power-down at 1.15, 2.35 and 3.55 us, with 2 ns edges.
* Row 1, minimum: channel 2 lowest at 1.5 V, runner-up channel 3 at 1.55 V.
* Row 2, maximum: channel 5 highest at 1.8 V, runner-up channel 6 at 1.75 V.
* Row 3, maximum: channel 2 highest at 1.2 V, runner-up channel 1 at 1.15 V.
* Row 4, minimum: channel 5 lowest at 0.8 V, runner-up channel 6 at 0.85 V.
vsrc0 src0 0 pwl(0 1.7 1150n 1.7 1152n 1.45 2350n 1.45 2352n 1.05 3550n 1.05 3552n 1.0)
vsrc1 src1 0 pwl(0 1.65 1150n 1.65 1152n 1.5 2350n 1.5 2352n 1.15 3550n 1.15 3552n 1.05)
vsrc2 src2 0 pwl(0 1.5 1150n 1.5 1152n 1.4 2350n 1.4 2352n 1.2 3550n 1.2 3552n 1.1)
vsrc3 src3 0 pwl(0 1.55 1150n 1.55 1152n 1.55 2350n 1.55 2352n 1.1 3550n 1.1 3552n 0.95)
vsrc4 src4 0 pwl(0 1.6 1150n 1.6 1152n 1.6 2350n 1.6 2352n 1.0 3550n 1.0 3552n 0.9)
vsrc5 src5 0 pwl(0 1.75 1150n 1.75 1152n 1.8 2350n 1.8 2352n 0.95 3550n 0.95 3552n 0.8)
vsrc6 src6 0 pwl(0 1.8 1150n 1.8 1152n 1.75 2350n 1.75 2352n 0.9 3550n 0.9 3552n 0.85)
vsrc7 src7 0 pwl(0 1.85 1150n 1.85 1152n 1.65 2350n 1.65 2352n 0.85 3550n 0.85 3552n 1.15)

.control
set wr_singlescale
set wr_vecnames
save v(en) v(out) v(ready) v(pdmin_lv) v(pdmax_lv) v(vin0) v(vin1) v(vin2) v(vin3) v(vin4) v(vin5) v(vin6) v(vin7)
tran 0.5n 4600n 0 1n
wrdata mode.data v(en) v(out) v(vin0) v(vin1) v(vin2) v(vin3) v(vin4) v(vin5) v(vin6) v(vin7)

* ARRAYS
* Each row must have woken the array of its mode and kept the other asleep: PDMIN_LV and
* PDMAX_LV are read 700 ns into each row. A failed meas leaves the -1 set here.
let pdmin_1 = -1
let pdmax_1 = -1
let pdmin_2 = -1
let pdmax_2 = -1
let pdmin_3 = -1
let pdmax_3 = -1
let pdmin_4 = -1
let pdmax_4 = -1
meas tran pdmin_1 find v(pdmin_lv) at=800n
meas tran pdmax_1 find v(pdmax_lv) at=800n
meas tran pdmin_2 find v(pdmin_lv) at=2000n
meas tran pdmax_2 find v(pdmax_lv) at=2000n
meas tran pdmin_3 find v(pdmin_lv) at=3200n
meas tran pdmax_3 find v(pdmax_lv) at=3200n
meas tran pdmin_4 find v(pdmin_lv) at=4400n
meas tran pdmax_4 find v(pdmax_lv) at=4400n
if pdmin_1 lt -0.5 | pdmin_1 gt 0.3 | pdmax_1 lt 0.6 | pdmin_2 lt 0.6 | pdmax_2 lt -0.5 | pdmax_2 gt 0.3
  echo "mode: rows 1 and 2 did not wake the minimum and the maximum array"
  quit 1
end
if pdmin_3 lt 0.6 | pdmax_3 lt -0.5 | pdmax_3 gt 0.3 | pdmin_4 lt -0.5 | pdmin_4 gt 0.3 | pdmax_4 lt 0.6
  echo "mode: rows 3 and 4 did not wake the maximum and the minimum array"
  quit 1
end
.endc
.end
