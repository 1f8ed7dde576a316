Witmin output resistance: 1 A AC into OUT at 100 kHz and swept from 1 kHz to 100 MHz, lowest input at 0.8, 1.3 and 1.8 V, and highest input at 1.2, 1.5 and 1.8 V in the maximum mode
.include $ROOT/cells/core.spice
.include $ROOT/cells/witmin.spice
.include $ROOT/bench/include/fixture.sp
.include $ROOT/bench/include/awake.sp

* INPUTS
vsrc0 src0 0 1.8
vsrc1 src1 0 1.8
vsrc2 src2 0 1.8
vsrc3 src3 0 1.8
vsrc4 src4 0 1.8
vsrc5 src5 0 1.8
vsrc6 src6 0 1.8
vsrc7 src7 0 1.8

* TEST CURRENT
itest 0 OUT dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
let offsets = vector(8)*0.05
let ro = vector(3)
let max_ro = vector(3)
let n = 0
foreach level 0.8 1.3 1.8
  let j = 0
  while j < 8
    let value = $level + offsets[(j - 3 + 8) % 8]
    alter vsrc$&j dc = $&value
    let j = j + 1
  end
  op
  if abs(v(xdut.pd)) > 0.1
    echo "ro: the macro is not awake at the operating point"
    quit 1
  end
  let logic_supply = v(vddd)
  set logic_level = "$&logic_supply"
  ac lin 1 100k 100k
  let ro[n] = mag(v(out))
  let n = n + 1
  ac dec 20 1k 100meg
  let zout = mag(v(out))
  wrdata ro_{$level}.data zout
end

let worst = maximum(ro)
let ro_low = ro[0]
let ro_mid = ro[1]
let ro_high = ro[2]
echo "ro_ohm = $&worst"
echo "ro_08_ohm = $&ro_low"
echo "ro_13_ohm = $&ro_mid"
echo "ro_18_ohm = $&ro_high"

* MAXIMUM MODE
* Channel 3 is the highest input, with the runner-up 50 mV below it.
alter vpdminlv dc = $logic_level
alter vpdmaxlv dc = 0
let n = 0
foreach level 1.2 1.5 1.8
  let j = 0
  while j lt 8
    let value = $level - offsets[(j - 3 + 8) % 8]
    alter vsrc$&j dc = $&value
    let j = j + 1
  end
  op
  if abs(v(xdut.pdmax)) gt 0.1 | abs(v(xdut.pdmin) - v(vdd)) gt 0.1
    echo "ro: the maximum array is not the one awake at the operating point"
    quit 1
  end
  ac lin 1 100k 100k
  let max_ro[n] = mag(v(out))
  let n = n + 1
  ac dec 20 1k 100meg
  let zout = mag(v(out))
  wrdata ro_max_{$level}.data zout
end
let max_worst = maximum(max_ro)
echo "max_ro_ohm = $&max_worst"
.endc
.end
