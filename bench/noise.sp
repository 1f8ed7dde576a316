Witmin output noise: .noise at OUT from 1 kHz to 100 MHz and the closed-loop bandwidth, lowest input at 0.8, 1.3 and 1.8 V
* KLU, which the configuration sets for every simulation, breaks .noise: this deck goes back to
* the SPARSE solver.
.option sparse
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

.control
set sqrnoise
set filetype=ascii
set wr_singlescale
set wr_vecnames
let offsets = vector(8)*0.05
let run = 0
foreach level 0.8 1.3 1.8
  let j = 0
  while j < 8
    let value = $level + offsets[(j - 3 + 8) % 8]
    alter vsrc$&j dc = $&value
    let j = j + 1
  end
  op
  if abs(v(xdut.pd)) > 0.1
    echo "noise: the macro is not awake at the operating point"
    quit 1
  end

  * NOISE
  * The operating point of a noise run does not fall back on gmin stepping, and at 0.8 V it
  * failed to converge without it, so noopiter sends it there at once, as op does.
  * Each noise run makes two plots, the densities and then their integrals over the sweep.
  * The post reads the integrals of every generator from the raw file.
  alter vsrc3 acmag = 1
  option noopiter
  noise v(out) vsrc3 dec 20 1k 100meg 1
  let run = run + 2
  write noise_{$level}.raw
  let spectrum = run - 1
  setplot noise$&spectrum
  wrdata noise_{$level}.data onoise_spectrum

  * CLOSED-LOOP BANDWIDTH
  ac dec 20 1k 1g
  let bandwidth = 0
  meas ac bandwidth when vdb(out)=-3 fall=1
  if bandwidth <= 0
    echo "noise: OUT does not fall 3 dB below the input up to 1 GHz"
    quit 1
  end
  let bandwidth_mhz = bandwidth/1e6
  if $level = 0.8
    echo "bw_08_mhz = $&bandwidth_mhz"
  end
  if $level = 1.3
    echo "bw_13_mhz = $&bandwidth_mhz"
  end
  if $level = 1.8
    echo "bw_18_mhz = $&bandwidth_mhz"
  end
end
.endc
.end
