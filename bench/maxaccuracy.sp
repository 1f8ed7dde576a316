Witmin maximum-mode accuracy: OUT minus the highest input at 1.2, 1.5 and 1.8 V, each channel the highest in turn
.include $ROOT/cells/core.spice
.include $ROOT/cells/witmin.spice
.include $ROOT/bench/include/fixture.sp
.include $ROOT/bench/include/awake_max.sp

* INPUTS
* The highest input is channel k, the runner-up k+1 sits 50 mV below it and the rest further down.
vsrc0 src0 0 1.8
vsrc1 src1 0 1.8
vsrc2 src2 0 1.8
vsrc3 src3 0 1.8
vsrc4 src4 0 1.8
vsrc5 src5 0 1.8
vsrc6 src6 0 1.8
vsrc7 src7 0 1.8

.control
let offsets = vector(8)*0.05
let errors = vector(24)
let levels = vector(24)
let channels = vector(24)
let point = 0
foreach level 1.2 1.5 1.8
  let k = 0
  while k lt 8
    let j = 0
    while j lt 8
      let value = $level - offsets[(j - k + 8) % 8]
      alter vsrc$&j dc = $&value
      let j = j + 1
    end
    op
    if abs(v(xdut.pdmax)) gt 0.1
      echo "maxaccuracy: the maximum array is not awake at the operating point"
      quit 1
    end
    let errors[point] = v(out) - v(vin$&k)
    let levels[point] = $level
    let channels[point] = k
    let point = point + 1
    let k = k + 1
  end
end
let errors_mv = errors*1000
let worst_mv = maximum(abs(errors_mv))
print errors_mv
echo "err_abs_max_mv = $&worst_mv"
let highest_mv = maximum(errors_mv)
let lowest_mv = minimum(errors_mv)
echo "err_max_mv = $&highest_mv"
echo "err_min_mv = $&lowest_mv"

* POINTS FOR THE DATASHEET
setplot new
let level = levels
let channel = channels
let error_mv = errors*1000
setscale level
set wr_singlescale
set wr_vecnames
wrdata maxaccuracy_points.data channel error_mv
.endc
.end
