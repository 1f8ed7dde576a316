Witmin step settling: 0.4 V steps of the lowest input up and down at 0.8 to 1.2 V and at 1.4 to 1.8 V, channel 3 the lowest, then channel 5 after a power-down
.include $ROOT/cells/core.spice
.include $ROOT/cells/witmin.spice
.include $ROOT/bench/include/fixture.sp
.include $ROOT/bench/include/clock.sp
.include $ROOT/bench/include/sequencer.sp
.include $ROOT/bench/include/minimum.sp

* ENABLE
* Awake from 100 ns to 4.0 us with channel 3 the lowest, powered down to 4.3 us, then awake
* with channel 5 the lowest. A second tran in one session is not safe with the sequencer in
* d_cosim, so both winners share one run.
ven en_drv 0 pwl(0 0 100n 0 102n {vddd} 4000n {vddd} 4002n 0 4300n 0 4302n {vddd})
ren en_drv EN 1k

* INPUTS
* Channel 3 is the lowest and steps at 1.0, 1.6, 2.8 and 3.4 us, which are measured. The move
* from 0.8 to 1.4 V at 2.2 us only changes range, and the other inputs move with it, after the
* settling window of the edge at 1.6 us: their edges couple into OUT in the drawn core. The
* runner-up, channel 4, stays 50 mV above the top of each range.
* Channels 3 and 5 swap levels at 4.1 us, in power-down. Channel 5 then repeats the pattern
* 4.2 us later: steps at 5.2, 5.8, 7.0 and 7.6 us, range change at 6.4 us.
vsrc3 src3 0 pwl(0 0.8 1000n 0.8 1002n 1.2 1600n 1.2 1602n 0.8 2200n 0.8 2202n 1.4
+ 2800n 1.4 2802n 1.8 3400n 1.8 3402n 1.4 4100n 1.4 4102n 1.45 6400n 1.45 6402n 2.05)
vsrc5 src5 0 pwl(0 1.45 2200n 1.45 2202n 2.05 4100n 2.05 4102n 0.8 5200n 0.8 5202n 1.2
+ 5800n 1.2 5802n 0.8 6400n 0.8 6402n 1.4 7000n 1.4 7002n 1.8 7600n 1.8 7602n 1.4)
vsrc4 src4 0 pwl(0 1.25 2200n 1.25 2202n 1.85 4100n 1.85 4102n 1.25 6400n 1.25 6402n 1.85)
vsrc0 src0 0 pwl(0 1.3 2200n 1.3 2202n 1.9 4100n 1.9 4102n 1.3 6400n 1.3 6402n 1.9)
vsrc1 src1 0 pwl(0 1.35 2200n 1.35 2202n 1.95 4100n 1.95 4102n 1.35 6400n 1.35 6402n 1.95)
vsrc2 src2 0 pwl(0 1.4 2200n 1.4 2202n 2.0 4100n 2.0 4102n 1.4 6400n 1.4 6402n 2.0)
vsrc6 src6 0 pwl(0 1.5 2200n 1.5 2202n 2.1 4100n 2.1 4102n 1.5 6400n 1.5 6402n 2.1)
vsrc7 src7 0 pwl(0 1.55 2200n 1.55 2202n 2.15 4100n 2.15 4102n 1.55 6400n 1.55 6402n 2.15)

.control
set wr_singlescale
set wr_vecnames
save v(vin3) v(vin5) v(out) v(ready) v(pd_lv)
tran 0.5n 8200n 0 1n
wrdata step.data v(vin3) v(vin5) v(out)

* WAKES
* The sequencer must have woken the macro before the first step of each winner, and powered
* it down in between. A failed meas leaves the value set here, which fails the checks.
let ready_1 = 0
let ready_fall = 0
let pd_lv_v = 0
let ready_2 = 0
meas tran ready_1 when v(ready)=0.6 rise=1
meas tran ready_fall when v(ready)=0.6 fall=1
meas tran pd_lv_v find v(pd_lv) at=4250n
meas tran ready_2 when v(ready)=0.6 rise=2
if ready_1 < 100n or ready_1 > 900n
  echo "step: the sequencer was not ready before the first step of channel 3"
  quit 1
end
if ready_fall < 4000n or ready_fall > 4300n or pd_lv_v < 0.6
  echo "step: the sequencer did not power the macro down between the two winners"
  quit 1
end
if ready_2 < 4300n or ready_2 > 5100n
  echo "step: the sequencer was not ready before the first step of channel 5"
  quit 1
end
let ready_1_ns = (ready_1 - 100n)*1e9
let ready_2_ns = (ready_2 - 4300n)*1e9
echo "ready_1_ns = $&ready_1_ns"
echo "ready_2_ns = $&ready_2_ns"
.endc
.end
