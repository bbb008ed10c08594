jinsupply loop: regulation loop gain by a Tian probe between FB_DIV and FB_EA, both modes
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlists/bgr_startup.spice
.include ../build/netlists/bgr_core.spice
.include ../build/netlists/bgr_opamp.spice
.include ../build/netlists/ea.spice
.include ../build/netlists/divider.spice
.include ../build/netlists/mode_ls.spice
.include ../spice/bgr.spice
.include ../spice/ldo.spice
.param vdd=3.3 vdig=1.8

* supplies
Vin vin_src 0 dc {vdd}
Rin vin_src vin 50m
Vdig vdig 0 dc {vdig}
Vmode mode_src 0 dc {vdig}
Rmode mode_src mode 1k

* static load, programmed by Vprog in amperes per volt
Vprog prog 0 dc 1m
Bload vout 0 I = v(prog) * min(1, max(v(vout), 0) / 0.3)

Xdut vin 0 vout vdig mode fb_div fb_ea ldo_open

* Tian probe: a voltage run and a current run at the break
Vprobe fb_div fb_ea dc 0 ac 1
Iprobe 0 fb_ea dc 0 ac 0

.control
set num_threads=1
let vdig_level = @vmode[dc]
let loads = vector(6)
let loads[0] = 1m
let loads[1] = 3m
let loads[2] = 10m
let loads[3] = 0
let loads[4] = 0.1m
let loads[5] = 1m
let pm_fast_deg = 999
let pm_slow_deg = 999
let k = 0

foreach case fast_1m fast_3m fast_10m slow_0m slow_100u slow_1m
  if k < 3
    alter vmode dc = vdig_level
  else
    alter vmode dc = 0
  end
  alter vprog dc = loads[k]

  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 40 10 1g
  set voltage_run = $curplot
  let i_v = i(vprobe)
  let fb_v = v(fb_ea)
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 10 1g
  let fb_i = v(fb_ea)

  * impedances either side of the break and the open-circuit gain, then the return ratio
  let z_ea = {$voltage_run}.fb_v / {$voltage_run}.i_v
  let z_div = -fb_i / {$voltage_run}.fb_v
  let gain = 1 + (1 / {$voltage_run}.i_v + z_div) / z_ea
  let loop_gain = -gain * z_ea / (z_div + z_ea)
  let gain_db = db(loop_gain)
  let phase_deg = 180 / pi * cph(loop_gain)

  let fc = -1
  let phase_c = -999
  let p2 = -1
  meas ac fc when gain_db=0 fall=1
  meas ac phase_c find phase_deg when gain_db=0 fall=1
  meas ac p2 when phase_deg=-135 fall=1
  let pm = 180 + phase_c
  if fc < 0
    let pm = -999
  end
  echo fc_{$case}_hz = $&fc
  echo p2_{$case}_hz = $&p2
  echo pm_{$case}_deg = $&pm
  if k < 3
    if pm < pm_fast_deg
      let pm_fast_deg = pm
    end
  else
    if pm < pm_slow_deg
      let pm_slow_deg = pm
    end
  end
  let k = k + 1
end

echo pm_fast_deg = $&pm_fast_deg
echo pm_slow_deg = $&pm_slow_deg
.endc
.end
