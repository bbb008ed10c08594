jinsupply pgood_burst: PGOOD through the 1 to 10 mA fast-mode step, settled and 2 us after MODE rises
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
* MODE rises at 20 us, both steps come at 22 us and the load stays at 10 mA
.param tready=2u
.csparam vdig_level={vdig}
.csparam vin_level={vdd}

Vdig vdig 0 dc {vdig}
Ren vdig en 1k

* settled in fast mode
Vin1 vin1_src 0 dc {vdd}
Rin1 vin1_src vin1 50m
Vmode1 mode1_src 0 dc {vdig}
Rmode1 mode1_src mode1 1k
X1 vin1 0 vout1 vdig en mode1 0 0 0 vdig pgood1 ldo
Cpgood1 pgood1 0 20f
Vstep1 prog1 0 PWL(0 1m {20u + tready} 1m {21u + tready} 10m)
Bload1 vout1 0 I = v(prog1) * min(1, max(v(vout1), 0) / 0.3)

* slow mode at 1 mA until MODE rises
Vin2 vin2_src 0 dc {vdd}
Rin2 vin2_src vin2 50m
Vmode2 mode2_src 0 PWL(0 0 20u 0 20.01u {vdig})
Rmode2 mode2_src mode2 1k
X2 vin2 0 vout2 vdig en mode2 0 0 0 vdig pgood2 ldo
Cpgood2 pgood2 0 20f
Vstep2 prog2 0 PWL(0 1m {20u + tready} 1m {21u + tready} 10m)
Bload2 vout2 0 I = v(prog2) * min(1, max(v(vout2), 0) / 0.3)

.control
set num_threads=1
save v(pgood1) v(pgood2) v(vout1) v(vout2) v(x1.x1.xpgood.goodf) v(x2.x1.xpgood.goodf)
tran 10n 40u 0 50n
meas tran low1 min v(pgood1) from=10u to=40u
meas tran low2 min v(pgood2) from=10u to=40u
let pgood_min_pct = 100 * low1 / $&vdig_level
if low2 < low1
  let pgood_min_pct = 100 * low2 / $&vdig_level
end
print pgood_min_pct

* the deeper of the two dips, and how far the falling-edge filter ran, in % of VIN
meas tran before1 avg v(vout1) from=15u to=20u
meas tran before2 avg v(vout2) from=15u to=20u
meas tran vlow1 min v(vout1) from=20u to=40u
meas tran vlow2 min v(vout2) from=20u to=40u
let dip_mv = 1000 * (before1 - vlow1)
if before2 - vlow2 > before1 - vlow1
  let dip_mv = 1000 * (before2 - vlow2)
end
print dip_mv
meas tran filter1 min v(x1.x1.xpgood.goodf) from=10u to=40u
meas tran filter2 min v(x2.x1.xpgood.goodf) from=10u to=40u
let filter_min_pct = 100 * filter1 / $&vin_level
if filter2 < filter1
  let filter_min_pct = 100 * filter2 / $&vin_level
end
print filter_min_pct
.endc
.end
