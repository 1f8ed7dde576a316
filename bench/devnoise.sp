Witmin noise of the kit's devices: one rppd resistor of R3 and R4 and one fully-on power-down switch, each open at one end, against 4kTR at the corner temperature
* KLU, which the configuration sets for every simulation, breaks .noise: this deck goes back to
* the SPARSE solver.
.option sparse
* RPPD RESISTOR OF R3, R4
vr rin 0 dc 0 ac 1
xr rin ra 0 rppd w=2u l=240u
irm 0 rm dc 1u
xrm rm 0 0 rppd w=2u l=240u

* FULLY-ON SWITCH OF S3, S4
* The drain is open, so the switch sits at VDS = 0 as in operation, where a PSP channel has
* been seen to give negative thermal noise.
vgate sg 0 {vdd}
xs sa sg 0 0 sg13_hv_nmos w=4u l=0.45u
ism 0 sm dc 1u
xsm sm sg 0 0 sg13_hv_nmos w=4u l=0.45u

.control
* Results live in the constant plot, declared before the first analysis, because every
* analysis makes its own plot.
set sqrnoise
let kelvin = 0
let boltzmann = 1.380649e-23
let resistance = 0
let on_resistance = 0
let resistor_density = 0
let switch_density = 0

op
let kelvin = $temp + 273.15
let resistance = v(rm)/1u
let on_resistance = v(sm)/1u

* A noise run of one frequency makes only the plot of densities.
noise v(ra) vr lin 1 10k 10k
let resistor_density = onoise_spectrum
noise v(sa) vr lin 1 10k 10k
let switch_density = onoise_spectrum

let resistor_ratio = resistor_density/(4*boltzmann*kelvin*resistance)
let switch_ratio = switch_density/(4*boltzmann*kelvin*on_resistance)
let resistor_nv = sqrt(resistor_density)*1e9
let switch_nv = sqrt(switch_density)*1e9
let resistance_kohm = resistance/1e3
echo "rppd_kohm = $&resistance_kohm"
echo "rppd_density_nv = $&resistor_nv"
echo "rppd_ratio = $&resistor_ratio"
echo "switch_ohm = $&on_resistance"
echo "switch_density_nv = $&switch_nv"
echo "switch_ratio = $&switch_ratio"
.endc
.end
