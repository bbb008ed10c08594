jinsupply iq: ground current from a transient, each mode at its two loads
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

* one regulator a case, each with its own input source
Vdig vdig 0 dc {vdig}
Ren vdig en 1k
Vslow mode_slow 0 dc 0
Vfast mode_fast_src 0 dc {vdig}
Rfast mode_fast_src mode_fast 1k

* slow mode, no load
Vin1 vin1_src 0 dc {vdd}
Rin1 vin1_src vin1 50m
X1 vin1 0 vout1 vdig en mode_slow 0 0 0 vdig pgood1 ldo
Cpgood1 pgood1 0 20f
Vsense1 vout1 load1 0
Bload1 load1 0 I = 0

* slow mode, 1 mA
Vin2 vin2_src 0 dc {vdd}
Rin2 vin2_src vin2 50m
X2 vin2 0 vout2 vdig en mode_slow 0 0 0 vdig pgood2 ldo
Cpgood2 pgood2 0 20f
Vsense2 vout2 load2 0
Bload2 load2 0 I = 1m * min(1, max(v(load2), 0) / 0.3)

* fast mode, 1 mA
Vin3 vin3_src 0 dc {vdd}
Rin3 vin3_src vin3 50m
X3 vin3 0 vout3 vdig en mode_fast 0 0 0 vdig pgood3 ldo
Cpgood3 pgood3 0 20f
Vsense3 vout3 load3 0
Bload3 load3 0 I = 1m * min(1, max(v(load3), 0) / 0.3)

* fast mode, 10 mA
Vin4 vin4_src 0 dc {vdd}
Rin4 vin4_src vin4 50m
X4 vin4 0 vout4 vdig en mode_fast 0 0 0 vdig pgood4 ldo
Cpgood4 pgood4 0 20f
Vsense4 vout4 load4 0
Bload4 load4 0 I = 10m * min(1, max(v(load4), 0) / 0.3)

.control
set num_threads=1
save i(vin1) i(vin2) i(vin3) i(vin4) i(vsense1) i(vsense2) i(vsense3) i(vsense4) v(vout1) v(vout4)
tran 0.2u 400u 0 5u
let iq1 = -i(vin1) - i(vsense1)
let iq2 = -i(vin2) - i(vsense2)
let iq3 = -i(vin3) - i(vsense3)
let iq4 = -i(vin4) - i(vsense4)
meas tran iq_slow_0m avg iq1 from=300u to=400u
meas tran iq_slow_1m avg iq2 from=300u to=400u
meas tran iq_fast_1m avg iq3 from=300u to=400u
meas tran iq_fast_10m avg iq4 from=300u to=400u
meas tran vout_slow_0m avg v(vout1) from=300u to=400u
meas tran vout_fast_10m avg v(vout4) from=300u to=400u
if iq_slow_0m > iq_slow_1m
  let iq_slow_ua = 1e6 * iq_slow_0m
else
  let iq_slow_ua = 1e6 * iq_slow_1m
end
if iq_fast_1m > iq_fast_10m
  let iq_fast_ua = 1e6 * iq_fast_1m
else
  let iq_fast_ua = 1e6 * iq_fast_10m
end
print iq_slow_ua
print iq_fast_ua
.endc
.end
