jinsupply slope_idle: standing current of the slope detector into the pass gate, slow mode
.lib ../build/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlists/slope.spice
.param vdd=3.3 vdig=1.8

* IFLAT as the EA sees it, 1 uA into its diode
Vin vin 0 dc {vdd}
Iflat vin iflat dc 1u
XMNB iflat iflat 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* the gate held 0.8 V under the input, between no load and 1 mA at tt
Vgate vin gate dc 0.8
Vsense gate pg dc 0
Xslope vin 0 pg iflat 0 0 slope

.control
set num_threads=1
op
let pg_idle_na = 1e9 * abs(i(vsense))
print pg_idle_na
.endc
.end
