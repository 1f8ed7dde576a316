Witmin model bench, transistors in the maximum mode: offset, pole and Ro at 1.2, 1.5 and 1.8 V, slew of 0.6 V steps
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/witmin.spice
.include $ROOT/bench/include/fixture.sp
.include $ROOT/bench/include/awake_max.sp

* INPUTS
* Channel 3 wins. For the operating points and AC runs the runner-up, channel 4, sits 50 mV below it
* and the rest further down. For the steps channel 3 moves between 1.2 and 1.8 V above all the others.
vsrc3 src3 0 dc 1.2 ac 0 pwl(0 1.2 50n 1.2 52n 1.8 300n 1.8 302n 1.2)
vsrc4 src4 0 1.15
vsrc5 src5 0 1.1
vsrc6 src6 0 1.05
vsrc7 src7 0 1.0
vsrc0 src0 0 0.95
vsrc1 src1 0 0.9
vsrc2 src2 0 0.85

* TEST CURRENT
itest 0 OUT dc 0 ac 0

* Each AC run keeps its operating point as a plot of its own, and the offset is read there,
* because an operating point of the whole macro costs several seconds.
.option keepopinfo

.control
set wr_singlescale
set wr_vecnames
save v(out) v(vin3) v(vdd) v(xdut.pdmax) v(xdut.pdmin)

* OFFSET, POLE AND RO
let offsets = vector(8)*0.05
let number = 0
foreach level 1.2 1.5 1.8
  let k = 0
  while k lt 8
    let value = $level - offsets[(k - 3 + 8) % 8]
    alter vsrc$&k dc = $&value
    let k = k + 1
  end

  alter @vsrc3[acmag] = 1
  alter @itest[acmag] = 0
  ac dec 40 100k 1g
  wrdata pole_$&number mag(v(out))
  setplot previous
  if abs(v(xdut.pdmax)) gt 0.1 | abs(v(xdut.pdmin) - v(vdd)) gt 0.1
    echo "blocks_max: the maximum array is not the one awake at the operating point"
    quit 1
  end
  let offset = v(out) - v(vin3)
  echo "offset_$&number = $&offset"

  alter @vsrc3[acmag] = 0
  alter @itest[acmag] = 1
  ac lin 1 100k 100k
  let ro = mag(v(out))
  echo "ro_$&number = $&ro"
  let number = number + 1
end

* SLEW
alter vsrc4 dc = 1.15
alter vsrc5 dc = 1.1
alter vsrc6 dc = 1.05
alter vsrc7 dc = 1.0
alter vsrc0 dc = 0.95
alter vsrc1 dc = 0.9
alter vsrc2 dc = 0.85
tran 0.5n 550n 0 1n
if maximum(abs(v(xdut.pdmax))) gt 0.1 | minimum(v(xdut.pdmin) - v(vdd)) lt -0.1
  echo "blocks_max: the maximum array is not the one awake during the steps"
  quit 1
end
wrdata slew.data v(vin3) v(out)
.endc
.end
