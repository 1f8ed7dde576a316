Witmin outside the input range in the maximum mode: the highest input swept from 0.6 to 2.65 V with the others 50 to 350 mV below it
.include $ROOT/cells/core.spice
.include $ROOT/cells/witmin.spice
.include $ROOT/bench/include/fixture.sp
.include $ROOT/bench/include/awake_max.sp

* INPUTS
* Channel 3 is swept. Every other source sits below it, so the order of the inputs holds over
* the whole sweep, with the runner-up, channel 4, 50 mV below. The sweep runs from 0.6 to
* 2.65 V: at slow its first operating point with the highest input at 0.3 V did not converge, and
* a point at 2.67 V failed, 0.3 V below VDD, past where OUT stops following.
vsrc3 src3 0 1.5
vsrc4 src4 src3 -0.05
vsrc5 src5 src3 -0.1
vsrc6 src6 src3 -0.15
vsrc7 src7 src3 -0.2
vsrc0 src0 src3 -0.25
vsrc1 src1 src3 -0.3
vsrc2 src2 src3 -0.35

.control
set wr_singlescale
set wr_vecnames
save v(out) v(vin3) v(xdut.pd) v(xdut.pdmax)
dc vsrc3 0.6 2.65 10m
if maximum(abs(v(xdut.pd))) > 0.1 | maximum(abs(v(xdut.pdmax))) > 0.1
  echo "maxrange: the maximum array is not awake over the sweep"
  quit 1
end
wrdata range.data v(out) v(vin3)
.endc
.end
