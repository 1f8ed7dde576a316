Witmin mismatch: OUT minus the lowest input on channel 3 at 1.8, 1.3 and 0.8 V, and minus the highest input on channel 3 at 1.8 and 1.2 V in the maximum mode, one mismatch sample a run
.include $ROOT/cells/core.spice
.include $ROOT/cells/witmin.spice
.include $ROOT/bench/include/fixture.sp
.include $ROOT/bench/include/awake.sp

* INPUTS
vsrc0 src0 0 2.0
vsrc1 src1 0 1.95
vsrc2 src2 0 1.9
vsrc3 src3 0 1.8
vsrc4 src4 0 1.85
vsrc5 src5 0 1.9
vsrc6 src6 0 1.95
vsrc7 src7 0 2.0

.control
* The runner-up is channel 4, 50 mV above, and the rest step up 50 mV a channel from there.
let offsets = vector(8)*0.05
foreach level 1.8 1.3 0.8
  let j = 0
  while j < 8
    let value = $level + offsets[(j - 3 + 8) % 8]
    alter vsrc$&j dc = $&value
    let j = j + 1
  end
  op
  if abs(v(xdut.pd)) > 0.1
    echo "mismatch: the macro is not awake at the operating point"
    quit 1
  end
  let error_mv = (v(out) - v(vin3))*1000
  if $level = 1.8
    echo "err_mv = $&error_mv"
  end
  if $level = 1.3
    echo "err_mid_mv = $&error_mv"
  end
  if $level = 0.8
    echo "err_low_mv = $&error_mv"
  end
end

* MAXIMUM MODE
* The same sample with the minimum array asleep and the maximum array awake. Channel 3 is the
* highest, the runner-up channel 4 sits 50 mV below it and the rest step down from there.
let logic_supply = v(vddd)
alter vpdminlv dc = $&logic_supply
alter vpdmaxlv dc = 0
foreach level 1.8 1.2
  let j = 0
  while j lt 8
    let value = $level - offsets[(j - 3 + 8) % 8]
    alter vsrc$&j dc = $&value
    let j = j + 1
  end
  op
  if abs(v(xdut.pdmax)) gt 0.1 | abs(v(xdut.pdmin) - v(vdd)) gt 0.1
    echo "mismatch: the maximum array is not the one awake at the operating point"
    quit 1
  end
  let error_mv = (v(out) - v(vin3))*1000
  if $level = 1.8
    echo "max_err_mv = $&error_mv"
  end
  if $level = 1.2
    echo "max_err_low_mv = $&error_mv"
  end
end
.endc
.end
