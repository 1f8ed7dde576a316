Witmin maximum-mode loop gain: double injection at YSM between the maximum array's followers and its shunt, highest input at 1.2, 1.5 and 1.8 V on channel 3
.include $ROOT/cells/core.spice
.include $ROOT/bench/include/awake_max.sp
.param voltage_probe=1

.include $ROOT/bench/include/supplies.sp
.include $ROOT/bench/include/inputs.sp

* INPUTS
vsrc0 src0 0 1.8
vsrc1 src1 0 1.8
vsrc2 src2 0 1.8
vsrc3 src3 0 1.8
vsrc4 src4 0 1.8
vsrc5 src5 0 1.8
vsrc6 src6 0 1.8
vsrc7 src7 0 1.8

* MACRO OPENED AT YSM
* The macro is rebuilt so that the probe can sit between the maximum array's followers (YSM_CORE)
* and RL of its shunt (YSM_SHUNT).
xcore VIN0 VIN1 VIN2 VIN3 VIN4 VIN5 VIN6 VIN7 OUT YS FD0 FD1 FD2 FD3 FD4 FD5 FD6 FD7 VBPM VBN PDMIN PDMINB CPRE CPREB VDD 0 core
xshunt YS OUT VBS VBNC PDMIN 0 shunt
xcoremax VIN0 VIN1 VIN2 VIN3 VIN4 VIN5 VIN6 VIN7 OUT YSM_CORE VBNM VBNC VBP PDMAX PDMAXB CPRE CPREB VDD 0 core_max
xshuntmax YSM_SHUNT OUT VBR PDMAXB VDD 0 shunt_max
.include $ROOT/bench/include/periphery.sp

* PROBE
vprobe YSM_SHUNT YSM_CORE dc 0 ac {voltage_probe}
iprobe 0 YSM_SHUNT dc 0 ac {1 - voltage_probe}

.control
set wr_singlescale
set wr_vecnames
let offsets = vector(8)*0.05

* WINNER
* Channel 3 is the highest, the runner-up channel 4 sits 50 mV below it and the others follow
* in 50 mV steps down.
foreach level 1.2 1.5 1.8
  foreach probe 1 0
    alterparam voltage_probe=$probe
    reset
    let j = 0
    while j lt 8
      let value = $level - offsets[(j - 3 + 8) % 8]
      alter vsrc$&j dc = $&value
      let j = j + 1
    end
    op
    if abs(v(pdmax)) gt 0.1
      echo "maxloop: the maximum array is not awake at the operating point"
      quit 1
    end
    let error_mv = (v(out) - v(vin3))*1000
    echo "level $level: OUT - VIN3 = $&error_mv mV"
    ac dec 20 1k 2g
    if $probe = 1
      set voltage_run = $curplot
    else
      set current_run = $curplot
    end
  end
  let iv = {$voltage_run}.i(vprobe)
  let vv = {$voltage_run}.v(ysm_shunt)
  let ic = {$current_run}.i(vprobe)
  let vc = {$current_run}.v(ysm_shunt)
  let loop_gain = -1/(1 - 1/(2*(iv*vc - vv*ic) + vv + ic))
  let tmag = mag(loop_gain)
  let tphase = cph(loop_gain)*180/pi
  wrdata loop_{$level}.data tmag tphase
end
.endc
.end
