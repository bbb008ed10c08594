jinsupply brownout: slow mode at 1 mA, the input falls to vlow for hold and comes back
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
.param vdd=3.3 vdig=1.8 vlow=0.5 hold=100u
.param tback={70u + hold}
.csparam vdig_level={vdig}
.csparam tback_s={tback}

* 10 us edges, the input back at tback
Vin vin_src 0 PWL(0 {vdd} 50u {vdd} 60u {vlow} {60u + hold} {vlow} {tback} {vdd})
Rin vin_src vin 50m
Vdig vdig 0 dc {vdig}
Ren vdig en 1k
Xdut vin 0 vout vdig en 0 0 0 0 vdig pgood ldo
Cpgood pgood 0 20f
Rload vout 0 1.8k

* tback, readable in the control block
Vtback tback 0 {tback}

.control
set num_threads=1
save v(vout) v(tback) v(pgood)
tran 0.1u 800u 0 2u
meas tran before avg v(vout) from=30u to=50u
meas tran vout_peak_v max v(vout) from=50u to=800u

* last time outside 5 % of the level before the fall, as time after the input is back
* (0 where the output stayed inside)
let outside = abs(v(vout) - before) - 0.05 * before
let points = length(time)
let k = points - 1
while (k > 0) & (outside[k] < 0)
  let k = k - 1
end
let recovery_us = 1e6 * (time[k] - v(tback)[0])
if recovery_us < 0
  let recovery_us = 0
end
print vout_peak_v
print recovery_us

* power good: lowest level until the input is back, in % of VDIG, and its fall after the input starts down
meas tran pgood_low min v(pgood) from=50u to=$&tback_s
let pgood_low_pct = 100 * pgood_low / $&vdig_level
print pgood_low_pct
let half = $&vdig_level / 2
let k = 0
while (k < points - 1) & ((time[k] < 50e-6) | (v(pgood)[k] > half))
  let k = k + 1
end
let pgood_fall_us = 1e6 * (time[k] - 50e-6)
print pgood_fall_us
.endc
.end
