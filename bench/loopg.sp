Witmin local loop: double injection at the winner's G between M3 and M2, YS closed, lowest input at 0.8, 1.3 and 1.8 V
.include $ROOT/cells/gm_in.spice
.include $ROOT/cells/rgc_cell.spice
.include $ROOT/bench/include/awake.sp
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

* CHANNELS
* The core is rebuilt from its channels so that the probe can sit between the drains of M3
* and M5 of channel 3 (G3_SENSE) and the gate side of its M2 (G3_GATE). Keep it equal to core.
xg0 VIN0 G0 VBN PDMINB CPRE VDD 0 gm_in
xc0 G0 G0 OUT YS FD0 VBPM PDMIN PDMINB CPREB VDD 0 rgc_cell
xg1 VIN1 G1 VBN PDMINB CPRE VDD 0 gm_in
xc1 G1 G1 OUT YS FD1 VBPM PDMIN PDMINB CPREB VDD 0 rgc_cell
xg2 VIN2 G2 VBN PDMINB CPRE VDD 0 gm_in
xc2 G2 G2 OUT YS FD2 VBPM PDMIN PDMINB CPREB VDD 0 rgc_cell
xg3 VIN3 G3_SENSE VBN PDMINB CPRE VDD 0 gm_in
xc3 G3_SENSE G3_GATE OUT YS FD3 VBPM PDMIN PDMINB CPREB VDD 0 rgc_cell
xg4 VIN4 G4 VBN PDMINB CPRE VDD 0 gm_in
xc4 G4 G4 OUT YS FD4 VBPM PDMIN PDMINB CPREB VDD 0 rgc_cell
xg5 VIN5 G5 VBN PDMINB CPRE VDD 0 gm_in
xc5 G5 G5 OUT YS FD5 VBPM PDMIN PDMINB CPREB VDD 0 rgc_cell
xg6 VIN6 G6 VBN PDMINB CPRE VDD 0 gm_in
xc6 G6 G6 OUT YS FD6 VBPM PDMIN PDMINB CPREB VDD 0 rgc_cell
xg7 VIN7 G7 VBN PDMINB CPRE VDD 0 gm_in
xc7 G7 G7 OUT YS FD7 VBPM PDMIN PDMINB CPREB VDD 0 rgc_cell
xiso OUT VDD 0 isolbox w=40u l=16u
cwo OUT 0 100f
cwys YS 0 60f

* REST OF THE MACRO
xshunt YS OUT VBS VBNC PDMIN 0 shunt
xcoremax VIN0 VIN1 VIN2 VIN3 VIN4 VIN5 VIN6 VIN7 OUT YSM VBNM VBNC VBP PDMAX PDMAXB CPRE CPREB VDD 0 core_max
xshuntmax YSM OUT VBR PDMAXB VDD 0 shunt_max
.include $ROOT/bench/include/periphery.sp

* PROBE
vprobe G3_GATE G3_SENSE dc 0 ac {voltage_probe}
iprobe 0 G3_GATE dc 0 ac {1 - voltage_probe}

.control
set wr_singlescale
set wr_vecnames
let offsets = vector(8)*0.05
foreach level 0.8 1.3 1.8
  foreach probe 1 0
    alterparam voltage_probe=$probe
    reset
    let j = 0
    while j lt 8
      let value = $level + offsets[(j - 3 + 8) % 8]
      alter vsrc$&j dc = $&value
      let j = j + 1
    end
    op
    if abs(v(pdmin)) gt 0.1
      echo "loopg: the macro is not awake at the operating point"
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
  let vv = {$voltage_run}.v(g3_gate)
  let ic = {$current_run}.i(vprobe)
  let vc = {$current_run}.v(g3_gate)
  let loop_gain = -1/(1 - 1/(2*(iv*vc - vv*ic) + vv + ic))
  let tmag = mag(loop_gain)
  let tphase = cph(loop_gain)*180/pi
  wrdata loop_{$level}.data tmag tphase
end
.endc
.end
