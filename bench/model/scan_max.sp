Witmin model bench, transistors: maximum-mode row scan with the macro held awake
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/witmin.spice
.include $ROOT/bench/include/fixture.sp
.include $ROOT/bench/include/awake_max.sp

* ROWS
* The input sources and the .tran that spans them, written by measure.model.
.include $SIGNOFF_DIR/rows.sp

.control
set wr_singlescale
set wr_vecnames
save v(out) v(vdd) v(xdut.pdmax) v(xdut.pdmin)
run
if maximum(abs(v(xdut.pdmax))) gt 0.1 | minimum(v(xdut.pdmin) - v(vdd)) lt -0.1
  echo "scan_max: the maximum array is not the one awake during the rows"
  quit 1
end
wrdata scan.data v(out)
.endc
.end
