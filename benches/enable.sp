jinsupply enable: wake-up, off-state current and power good around an enable
.lib ../build/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlists/bgr_startup.spice
.include ../build/netlists/bgr_core.spice
.include ../build/netlists/bgr_opamp.spice
.include ../build/netlists/r3_trim.spice
.include ../build/netlists/ea.spice
.include ../build/netlists/pass.spice
.include ../build/netlists/divider.spice
.include ../build/netlists/mode_ls.spice
.include ../build/netlists/bgr_switch.spice
.include ../build/netlists/pgood.spice
.include ../build/netlists/lockout.spice
.include ../build/netlists/slope.spice
.include ../spice/bgr.spice
.include ../spice/ldo.spice
.param vdd=3.3 vdig=1.8
* EN rises at ton and falls at toff
.param ton=100u toff=900u
.csparam ton={ton}
.csparam toff={toff}
.csparam pgood_half={vdig / 2}

Vdig vdig 0 dc {vdig}
Ven en_src 0 PWL(0 0 {ton} 0 {ton + 10n} {vdig} {toff} {vdig} {toff + 10n} 0)
Ren en_src en 1k
Ren3 vdig en3 1k

* 0.1 mA in slow mode
Vin1 vin1_src 0 PWL(0 0 10u {vdd})
Rin1 vin1_src vin1 50m
X1 vin1 0 vout1 vdig en 0 0 0 0 vdig pgood1 ldo
Cpgood1 pgood1 0 20f
Bload1 vout1 0 I = 0.1m * min(1, max(v(vout1), 0) / 0.3)

* EN up from the start and VIN ramped in 100 us from 100 us, 0.1 mA
Vin3 vin3_src 0 PWL(0 0 100u 0 200u {vdd})
Rin3 vin3_src vin3 50m
X3 vin3 0 vout3 vdig en3 0 0 0 0 vdig pgood3 ldo
Cpgood3 pgood3 0 20f
Bload3 vout3 0 I = 0.1m * min(1, max(v(vout3), 0) / 0.3)

.control
set num_threads=1
save v(vout1) v(vout3) v(pgood1) v(pgood3) i(vin1)
tran 0.2u 1.1m 0 2u uic

* wake-up: last time outside 5 % of the level before EN falls
let toff_s = $&toff
let settled_from = toff_s - 100u
meas tran settled avg v(vout1) from=$&settled_from to=$&toff
let outside = abs(v(vout1) - settled) - 0.05 * settled
let k = length(time) - 1
while time[k] > toff_s
  let k = k - 1
end
while (k > 0) & (outside[k] < 0)
  let k = k - 1
end
let wake_us = 1e6 * (time[k] - $&ton)
print settled
print wake_us

* off-state input current, before the first enable and 150 us after the turn-off
let after_from = toff_s + 150u
meas tran iin_before avg i(vin1) from=60u to=95u
meas tran iin_after avg i(vin1) from=$&after_from to=1.1m
let off_iin_na = -1e9 * iin_before
print off_iin_na
let off_iin_na = -1e9 * iin_after
print off_iin_na

* power good: high while on, low after the turn-off, and VOUT where it rises when VIN comes
* after EN
let on_at = toff_s - 50u
let off_at = toff_s + 100u
meas tran pgood_on_v find v(pgood1) at=$&on_at
meas tran pgood_off_v find v(pgood1) at=$&off_at
meas tran pgood_rise when v(pgood3)=$&pgood_half rise=1
meas tran pgood_vout_v find v(vout3) when v(pgood3)=$&pgood_half rise=1
let pgood_rise_us = 1e6 * pgood_rise
print pgood_rise_us
print pgood_vout_v
.endc
.end
