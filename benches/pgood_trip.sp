jinsupply pgood_trip: the power good with its divider, trip levels at VOUT and delays
.lib ../build/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlists/divider.spice
.include ../build/netlists/pgood.spice
.param vdd=3.3 vdig=1.8
.csparam vin_half={vdd / 2}
.csparam pgood_half={vdig / 2}
.csparam vdig_level={vdig}

Vdig vdig 0 dc {vdig}
Vref vref 0 dc 0.6

* VOUT down from 1.80 to 1.68 V and back at 0.1 mV/us
Vin1 vin1 0 dc {vdd}
Iflat1 vin1 iflat1 1u
Xdiode1 iflat1 iflat1 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vout1 vout1 0 PWL(0 1.8 100u 1.8 1.3m 1.68 2.5m 1.8)
Xdiv1 vout1 fb1 0 0 0 tap1 divider
Xpg1 vin1 0 vdig tap1 vref vin1 iflat1 pgood1 pgood
Cpgood1 pgood1 0 20f

* VOUT 1.80 to 1.65 V in 10 ns, back at 30 us, then a 1 us dip at 300 us, once the rising
* edge delay has let PGOOD up
Vin2 vin2 0 dc {vdd}
Iflat2 vin2 iflat2 1u
Xdiode2 iflat2 iflat2 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vout2 vout2 0 PWL(0 1.8 10u 1.8 10.01u 1.65 30u 1.65 30.01u 1.8 300u 1.8 300.01u 1.65 301u 1.65 301.01u 1.8)
Xdiv2 vout2 fb2 0 0 0 tap2 divider
Xpg2 vin2 0 vdig tap2 vref vin2 iflat2 pgood2 pgood
Cpgood2 pgood2 0 20f

.control
set num_threads=1
save v(vout1) v(xpg1.low) v(pgood2) vin1#branch vin2#branch
tran 20n 2.5m 0 1u

* trip levels where the second stage switches, so the filter's delay does not bias them; the
* slow ramp can make it cross more than once, so the rising trip is its last fall
meas tran fall_v find v(vout1) when v(xpg1.low)=$&vin_half rise=1
meas tran rise_v find v(vout1) when v(xpg1.low)=$&vin_half fall=LAST
let hysteresis_mv = 1000 * (rise_v - fall_v)
print fall_v rise_v hysteresis_mv

* delays after the 10 ns steps, and PGOOD through the 1 us dip
meas tran pgood_fall when v(pgood2)=$&pgood_half fall=1
meas tran pgood_rise when v(pgood2)=$&pgood_half rise=1
let fall_delay_us = 1e6 * (pgood_fall - 10.01e-6)
let rise_delay_us = 1e6 * (pgood_rise - 30.01e-6)
meas tran dip_low min v(pgood2) from=300u to=320u
let dip_pgood_pct = 100 * dip_low / $&vdig_level
print fall_delay_us rise_delay_us dip_pgood_pct

* the cell's current from VIN (less the 1 uA of IFLAT), good and after the fall
meas tran good_i avg vin1#branch from=50u to=100u
meas tran bad_i avg vin2#branch from=25u to=30u
let good_ua = -1e6 * good_i - 1
let bad_ua = -1e6 * bad_i - 1
print good_ua bad_ua
.endc
.end
