Witmin accuracy: OUT minus the lowest input at 0.8, 1.3 and 1.8 V, each channel the lowest in turn, then in the maximum mode OUT minus the highest input at 1.2, 1.5 and 1.8 V, each channel the highest in turn
.include $ROOT/cells/core.spice
.include $ROOT/cells/witmin.spice
.include $ROOT/bench/include/fixture.sp
.include $ROOT/bench/include/awake.sp

* INPUTS
.include $ROOT/bench/include/levels.sp

.control
* The three levels are read from a sweep in steps of 0.1 V, where each point converges from the
* one before. In the minimum mode the lowest input is channel k, the runner-up k+1 sits 50 mV
* above it and the rest further up. In the maximum mode the highest input is channel k, the runner-up sits
* 50 mV below it and the rest further down. max_x_low_v and max_x_high_v give the lowest and
* highest X of the maximum array's winner over its levels and channels, which its M2 and IB must
* keep between them; the extracted minimum core has no schematic name for X.
let offsets = vector(8)*0.05
let errors = vector(24)
let levels = vector(24)
let channels = vector(24)
let windows = vector(24)
foreach mode 0 1
  if $mode = 0
    set sweep = "0.8 1.8 0.1"
    set stride = 5
    set awake = "xdut.pdmin"
    set sign = 1
    set prefix = ""
  else
    set sweep = "1.2 1.8 0.1"
    set stride = 3
    set awake = "xdut.pdmax"
    set sign = -1
    set prefix = "max_"
    alter vpdminlv dc = $logic_level
    alter vpdmaxlv dc = 0
  end
  let point = 0
  let k = 0
  while k lt 8
    let j = 0
    while j lt 8
      let value = $sign*offsets[(j - k + 8) % 8]
      alter voff$&j dc = $&value
      let j = j + 1
    end
    dc vlevel $sweep
    if maximum(abs(v($awake))) gt 0.1 | maximum(abs(v(xdut.pd))) gt 0.1
      echo "accuracy: the array of mode $mode is not awake at the operating point"
      quit 1
    end
    let error = v(out) - v(vin$&k)
    if $mode = 1
      set channel = "$&k"
      let window = v(xdut.xcoremax.xc{$channel}.x)
    end
    let common = v(common)
    let supply = v(vddd)
    let logic_supply = supply[0]
    set logic_level = "$&logic_supply"
    let n = 0
    while n lt 3
      let errors[point] = error[n*$stride]
      let levels[point] = common[n*$stride]
      let channels[point] = k
      if $mode = 1
        let windows[point] = window[n*$stride]
      end
      let point = point + 1
      let n = n + 1
    end
    let k = k + 1
  end
  let errors_mv = errors*1000
  let worst_mv = maximum(abs(errors_mv))
  let highest_mv = maximum(errors_mv)
  let lowest_mv = minimum(errors_mv)
  print errors_mv
  echo "{$prefix}err_abs_max_mv = $&worst_mv"
  echo "{$prefix}err_max_mv = $&highest_mv"
  echo "{$prefix}err_min_mv = $&lowest_mv"
  if $mode = 1
    let x_low = minimum(windows)
    let x_high = maximum(windows)
    echo "max_x_low_v = $&x_low"
    echo "max_x_high_v = $&x_high"
  end

  * POINTS FOR THE DATASHEET
  setplot new
  let level = levels
  let channel = channels
  let error_mv = errors*1000
  setscale level
  set wr_singlescale
  set wr_vecnames
  wrdata {$prefix}accuracy_points.data channel error_mv
end
.endc
.end
