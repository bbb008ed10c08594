jinsupply curve: regulation loop gain, fast mode at 10 mA and slow mode at 0.1 mA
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

Vin vin_src 0 dc {vdd}
Rin vin_src vin 50m
Vdig vdig 0 dc {vdig}
Ren vdig en 1k
Vmode mode_src 0 dc {vdig}
Rmode mode_src mode 1k
Vprog prog 0 dc 10m
Bload vout 0 I = v(prog) * min(1, max(v(vout), 0) / 0.3)
Xdut vin 0 vout vdig en mode 0 0 0 vdig pgood fb_div fb_ea ldo_open
Cpgood pgood 0 20f

* Tian probe, as in the loop bench
Vprobe fb_ea fb_div dc 0 ac 1
Iprobe 0 fb_ea dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let k = 0
foreach case fast slow
  if k > 0
    alter vmode dc = 0
    alter vprog dc = 0.1m
  end
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 20 10 100meg
  set voltage_run = $curplot
  let tv = -v(fb_div) / v(fb_ea)
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 20 10 100meg
  let ti = i(vprobe) / (1 - i(vprobe))
  let loop_gain = ({$voltage_run}.tv * ti - 1) / ({$voltage_run}.tv + ti + 2)
  let gain_db = db(loop_gain)
  let phase_deg = 180 / pi * cph(loop_gain)
  wrdata loop_{$case}.txt gain_db phase_deg
  meas ac fc_{$case}_hz when gain_db=0 fall=1
  let k = k + 1
end
.endc
.end
