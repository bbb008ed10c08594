jinsupply turnoff: output 50 us after EN falls, slow mode at 0.1 mA and fast mode at 10 mA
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

Vdig vdig 0 dc {vdig}
Ven en_src 0 PWL(0 {vdig} 10u {vdig} 10.01u 0)
Ren en_src en 1k

* 0.1 mA in slow mode
Vin1 vin1_src 0 dc {vdd}
Rin1 vin1_src vin1 50m
X1 vin1 0 vout1 vdig en 0 0 0 0 vdig pgood1 ldo
Cpgood1 pgood1 0 20f
Bload1 vout1 0 I = 0.1m * min(1, max(v(vout1), 0) / 0.3)

* 10 mA in fast mode
Vin2 vin2_src 0 dc {vdd}
Rin2 vin2_src vin2 50m
Vmode2 mode2_src 0 dc {vdig}
Rmode2 mode2_src mode2 1k
X2 vin2 0 vout2 vdig en mode2 0 0 0 vdig pgood2 ldo
Cpgood2 pgood2 0 20f
Bload2 vout2 0 I = 10m * min(1, max(v(vout2), 0) / 0.3)

.control
set num_threads=1
save v(vout1) v(vout2)
* both start from the operating point, on and settled
tran 10n 60u 0 0.5u
meas tran on1 find v(vout1) at=9u
meas tran on2 find v(vout2) at=9u
meas tran off1 find v(vout1) at=60u
meas tran off2 find v(vout2) at=60u

* a regulator that was not on before EN fell proves nothing, so no figure is printed then
if (on1 < 1.71) | (on2 < 1.71)
  echo "turnoff: a regulator was not on before EN fell"
else
  let off_vout_v = off1
  print off_vout_v
  let off_vout_v = off2
  print off_vout_v
end
.endc
.end
