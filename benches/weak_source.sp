jinsupply weak_source: a 10 Ohm source sagging from 2.4 to 1.5 V at 0.5 V/ms and back, fast mode at 10 mA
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
.csparam vdig_level={vdig}

* every node at 0, the source up to 2.4 V in 100 us, at 1.5 V at 2.6 ms and back at 2.4 V at
* 4.4 ms; the sag starts from a real power-up, so that the start-up's DONE is where it would be
Vsrc vin_src 0 PWL(0 0 100u 2.4 800u 2.4 2.6m 1.5 4.4m 2.4)
Rsrc vin_src vin 10
Vdig vdig 0 dc {vdig}
Ren vdig en 1k
Rmode vdig mode 1k
Xdut vin 0 vout vdig en mode 0 0 0 vdig pgood ldo
Cpgood pgood 0 20f
Rload vout 0 180

.control
set num_threads=1
save v(vin) v(vout) v(pgood) v(xdut.x1.ona) v(xdut.x1.xlock.ok)
tran 1u 6.2m 0 2u uic
meas tran vout_start find v(vout) at=790u
meas tran vout_stop find v(vout) at=6.2m

* rising edges of the lockout's release (ONA) and of PGOOD, and the last wait from the
* comparator's release to ONA
let ona_high = v(xdut.x1.ona) - 0.5 * v(vin)
let ok_high = v(xdut.x1.xlock.ok) - 0.5 * v(vin)
let pgood_high = v(pgood) - 0.5 * $&vdig_level
let points = length(time)
let releases = 0
let pgood_rises = 0
let ok_rise = 0
let ona_rise = 0

* PGOOD rises with the output under 1.71 V, over the whole run
let vout = v(vout)
let pgood_low_rises = 0
let k = 1
while k < points
  if (pgood_high[k - 1] < 0) & (pgood_high[k] >= 0) & (vout[k] < 1.71)
    let pgood_low_rises = pgood_low_rises + 1
  end
  let k = k + 1
end

let k = 1
while time[k] < 790u
  let k = k + 1
end
while k < points
  if (ona_high[k - 1] < 0) & (ona_high[k] >= 0)
    let releases = releases + 1
    let ona_rise = time[k]
  end
  if (ok_high[k - 1] < 0) & (ok_high[k] >= 0)
    let ok_rise = time[k]
  end
  if (pgood_high[k - 1] < 0) & (pgood_high[k] >= 0)
    let pgood_rises = pgood_rises + 1
  end
  let k = k + 1
end

* a regulator that was off before the sag, or never came back, proves nothing
if (vout_start < 1.71) | (vout_stop < 1.71)
  echo "weak_source: the output was not up before the sag or after it"
else
  let wait_us = 1e6 * (ona_rise - ok_rise)
  print releases
  print pgood_rises
  print pgood_low_rises
  print wait_us
end
.endc
.end
