Witmin winner flags: FLAG levels and follower currents against the flag threshold with one winner and with all eight inputs tied, at 0.8, 1.3 and 1.8 V
.include $ROOT/cells/core.spice
.include $ROOT/cells/witmin.spice
.include $ROOT/bench/include/fixture.sp
.include $ROOT/bench/include/awake.sp

* INPUTS
* Set in the control block: channel 3 lowest, channel 4 the runner-up 50 mV above, the rest
* further up, or all eight equal.
.include $ROOT/bench/include/levels.sp

.control
* The flag devices are schematic on every run, so their currents are read by name. The
* threshold is four reference currents, read from the winner's flag, where the reference
* is in saturation. The copies and the two branches of flag_bias carry all that the flags
* add to the supply current. A FLAG counts as high from 70 % of VDDD and as low up to 30 %,
* and a level in between is wrong either way. Each level is the last point of a sweep from 0.7 V
* in steps of 0.1 V, which converges from the point before; the operating point alone did not
* converge at slow with the eight inputs tied at 1.3 V. The device currents are those of the
* last point.
let levels = vector(3)
let levels[0] = 0.8
let levels[1] = 1.3
let levels[2] = 1.8
let offsets = vector(8)*0.05
let winner = vector(3)
let loser = vector(3)
let tied = vector(3)
let threshold = vector(3)
let sink = vector(3)
let added = vector(3)
let flag_errors = 0
let n = 0
while n lt 3
  let level = levels[n]

  * ONE WINNER (spread 1), THEN ALL EIGHT TIED (spread 0)
  foreach spread 1 0
    let j = 0
    while j lt 8
      let value = $spread*offsets[(j - 3 + 8) % 8]
      alter voff$&j dc = $&value
      let j = j + 1
    end
    dc vlevel 0.7 $&level 0.1
    let last = length(v(common)) - 1
    if abs(v(common)[last] - level) gt 1e-6
      echo "flags: the sweep ended away from the level"
      quit 1
    end
    if maximum(abs(v(xdut.pd))) gt 0.1
      echo "flags: the macro is not awake at the operating point"
      quit 1
    end
    let supply = v(vddd)[last]
    if supply lt 0.5
      echo "flags: VDDD is $&supply V at the operating point"
      quit 1
    end

    if $spread = 1
      if v(flag3)[last] lt 0.7*supply
        let flag_errors = flag_errors + 1
      end
      foreach k 0 1 2 4 5 6 7
        let flag_level = v(flag{$k})[last]
        if flag_level gt 0.3*supply
          let flag_errors = flag_errors + 1
        end
      end
      let winner[n] = @n.xdut.xflag3.xd.nsg13_hv_pmos[ids]
      let threshold[n] = 4*@n.xdut.xflag3.xref.nsg13_hv_nmos[ids]
      let sink[n] = @n.xdut.xshunt.xms.nsg13_hv_nmos[ids]
      let largest = 0
      let total = 0
      foreach k 0 1 2 3 4 5 6 7
        let total = total + @n.xdut.xflag{$k}.xcopy.nsg13_hv_pmos[ids]
      end
      foreach k 0 1 2 4 5 6 7
        let current = @n.xdut.xflag{$k}.xd.nsg13_hv_pmos[ids]
        if current gt largest
          let largest = current
        end
      end
      let loser[n] = largest
      let added[n] = total + @n.xdut.xfbias.xin.nsg13_hv_nmos[ids] + @n.xdut.xfbias.xout.nsg13_hv_nmos[ids]
    else
      let smallest = 1
      foreach k 0 1 2 3 4 5 6 7
        let flag_level = v(flag{$k})[last]
        if flag_level lt 0.7*supply
          let flag_errors = flag_errors + 1
        end
        let current = @n.xdut.xflag{$k}.xd.nsg13_hv_pmos[ids]
        if current lt smallest
          let smallest = current
        end
      end
      let tied[n] = smallest
    end
  end
  let n = n + 1
end

* FIGURES
let winner_ua = winner*1e6
let loser_max_ua = loser*1e6
let tied_min_ua = tied*1e6
let threshold_ua = threshold*1e6
let sink_ua = sink*1e6
let added_ua = added*1e6
let threshold_share = threshold/sink
let loser_margin = minimum(threshold/loser)
let tied_margin = minimum(tied/threshold)
let winner_1_ua = winner_ua[0]
echo "winner_1_ua = $&winner_1_ua"
let loser_max_1_ua = loser_max_ua[0]
echo "loser_max_1_ua = $&loser_max_1_ua"
let tied_min_1_ua = tied_min_ua[0]
echo "tied_min_1_ua = $&tied_min_1_ua"
let threshold_1_ua = threshold_ua[0]
echo "threshold_1_ua = $&threshold_1_ua"
let sink_1_ua = sink_ua[0]
echo "sink_1_ua = $&sink_1_ua"
let added_1_ua = added_ua[0]
echo "added_1_ua = $&added_1_ua"
let threshold_share_1 = threshold_share[0]
echo "threshold_share_1 = $&threshold_share_1"
let winner_2_ua = winner_ua[1]
echo "winner_2_ua = $&winner_2_ua"
let loser_max_2_ua = loser_max_ua[1]
echo "loser_max_2_ua = $&loser_max_2_ua"
let tied_min_2_ua = tied_min_ua[1]
echo "tied_min_2_ua = $&tied_min_2_ua"
let threshold_2_ua = threshold_ua[1]
echo "threshold_2_ua = $&threshold_2_ua"
let sink_2_ua = sink_ua[1]
echo "sink_2_ua = $&sink_2_ua"
let added_2_ua = added_ua[1]
echo "added_2_ua = $&added_2_ua"
let threshold_share_2 = threshold_share[1]
echo "threshold_share_2 = $&threshold_share_2"
let winner_3_ua = winner_ua[2]
echo "winner_3_ua = $&winner_3_ua"
let loser_max_3_ua = loser_max_ua[2]
echo "loser_max_3_ua = $&loser_max_3_ua"
let tied_min_3_ua = tied_min_ua[2]
echo "tied_min_3_ua = $&tied_min_3_ua"
let threshold_3_ua = threshold_ua[2]
echo "threshold_3_ua = $&threshold_3_ua"
let sink_3_ua = sink_ua[2]
echo "sink_3_ua = $&sink_3_ua"
let added_3_ua = added_ua[2]
echo "added_3_ua = $&added_3_ua"
let threshold_share_3 = threshold_share[2]
echo "threshold_share_3 = $&threshold_share_3"
echo "loser_margin = $&loser_margin"
echo "tied_margin = $&tied_margin"
echo "flag_errors = $&flag_errors"
.endc
.end
