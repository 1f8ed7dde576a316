Witmin core alone: OUT minus the lowest input at 1.3 V with each channel the lowest in turn, the other blocks as schematics, the maximum array asleep
.include $ROOT/cells/shunt.spice
.include $ROOT/cells/bias.spice
.include $ROOT/cells/pd_pre.spice
.include $ROOT/cells/level_up.spice
.include $ROOT/cells/vddd_sense.spice
.include $ROOT/cells/flag.spice
.include $ROOT/cells/flag_bias.spice
.include $ROOT/cells/gm_in_max.spice
.include $ROOT/cells/rgc_cell_max.spice
.include $ROOT/cells/core_max.spice
.include $ROOT/cells/shunt_max.spice
.include $ROOT/cells/bias_max.spice
.include $ROOT/cells/ib_gate.spice
.include $ROOT/cells/witmin.spice
.include $ROOT/bench/include/fixture.sp
.include $ROOT/bench/include/awake.sp

* INPUTS
vsrc0 src0 0 1.3
vsrc1 src1 0 1.3
vsrc2 src2 0 1.3
vsrc3 src3 0 1.3
vsrc4 src4 0 1.3
vsrc5 src5 0 1.3
vsrc6 src6 0 1.3
vsrc7 src7 0 1.3

.control
* The runner-up sits 50 mV above the lowest channel k, the rest further up.
let offsets = vector(8)*0.05
let errors = vector(8)
let k = 0
while k < 8
  let j = 0
  while j < 8
    let value = 1.3 + offsets[(j - k + 8) % 8]
    alter vsrc$&j dc = $&value
    let j = j + 1
  end
  op
  if abs(v(xdut.pd)) > 0.1
    echo "core: the macro is not awake at the operating point"
    quit 1
  end
  let errors[k] = (v(out) - v(vin$&k))*1000
  let k = k + 1
end
print errors
let worst_mv = maximum(abs(errors))
echo "err_abs_max_mv = $&worst_mv"
.endc
.end
