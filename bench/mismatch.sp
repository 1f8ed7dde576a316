Witmin mismatch: OUT minus the lowest input, lowest input 1.8 V on channel 3, one mismatch sample a run
.include $ROOT/cells/core.spice
.include $ROOT/cells/witmin.spice
.include $ROOT/cells/vddd_sense.spice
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
op
if abs(v(xdut.pd)) > 0.1
  echo "mismatch: the macro is not awake at the operating point"
  quit 1
end
let error_mv = (v(out) - v(vin3))*1000
echo "err_mv = $&error_mv"
.endc
.end
