Witmin mismatch: OUT minus the lowest input on channel 3 at 1.8, 1.3 and 0.8 V, and minus the highest input on channel 3 at 1.8 and 1.2 V in the maximum mode, one mismatch sample a run
.include $ROOT/cells/core.spice
.include $ROOT/cells/witmin.spice
.include $ROOT/bench/include/fixture.sp
.include $ROOT/bench/include/awake.sp

* INPUTS
.include $ROOT/bench/include/levels.sp

.control
* The levels are read from sweeps in steps of 0.1 V, where each point converges from the one
* before. In the minimum mode channel 3 is the lowest, the runner-up channel 4 sits 50 mV above
* it and the rest step up 50 mV a channel from there.
let offsets = vector(8)*0.05
let j = 0
while j lt 8
  let value = offsets[(j - 3 + 8) % 8]
  alter voff$&j dc = $&value
  let j = j + 1
end
dc vlevel 0.8 1.8 0.1
if maximum(abs(v(xdut.pd))) gt 0.1 | maximum(abs(v(xdut.pdmin))) gt 0.1
  echo "mismatch: the minimum array is not awake at the operating point"
  quit 1
end
let error_mv = (v(out) - v(vin3))*1000
let high_mv = error_mv[10]
let mid_mv = error_mv[5]
let low_mv = error_mv[0]
echo "err_mv = $&high_mv"
echo "err_mid_mv = $&mid_mv"
echo "err_low_mv = $&low_mv"

* MAXIMUM MODE
* The same sample with the minimum array asleep and the maximum array awake. Channel 3 is the
* highest, the runner-up channel 4 sits 50 mV below it and the rest step down from there.
let supply = v(vddd)
let logic_supply = supply[0]
alter vpdminlv dc = $&logic_supply
alter vpdmaxlv dc = 0
let j = 0
while j lt 8
  let value = -offsets[(j - 3 + 8) % 8]
  alter voff$&j dc = $&value
  let j = j + 1
end
dc vlevel 1.2 1.8 0.1
if maximum(abs(v(xdut.pdmax))) gt 0.1 | minimum(v(xdut.pdmin) - v(vdd)) lt -0.1
  echo "mismatch: the maximum array is not the one awake at the operating point"
  quit 1
end
let error_mv = (v(out) - v(vin3))*1000
let high_mv = error_mv[6]
let low_mv = error_mv[0]
echo "max_err_mv = $&high_mv"
echo "max_err_low_mv = $&low_mv"
.endc
.end
