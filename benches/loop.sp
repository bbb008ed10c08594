jinsupply loop: regulation loop gain by a Tian probe between FB_DIV and FB_EA, both modes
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

* supplies
Vin vin_src 0 dc {vdd}
Rin vin_src vin 50m
Vdig vdig 0 dc {vdig}
Ren vdig en 1k
Vmode mode_src 0 dc {vdig}
Rmode mode_src mode 1k

* static load, programmed by Vprog in amperes per volt
Vprog prog 0 dc 1m
Bload vout 0 I = v(prog) * min(1, max(v(vout), 0) / 0.3)

Xdut vin 0 vout vdig en mode 0 0 0 vdig pgood fb_div fb_ea ldo_open
Cpgood pgood 0 20f

* Tian probe, divider side on the minus side, EA input on the plus side, as in bgr_loop
Vprobe fb_ea fb_div dc 0 ac 1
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
  let tv = -v(fb_div) / v(fb_ea)
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 10 1g
  let ti = i(vprobe) / (1 - i(vprobe))

  * Middlebrook's general return ratio, then the worst margin over every 0 dB crossing
  let loop_gain = ({$voltage_run}.tv * ti - 1) / ({$voltage_run}.tv + ti + 2)
  let gain_db = db(loop_gain)
  let phase_deg = 180 / pi * cph(loop_gain)
  let freq = real(frequency)
  let points = length(gain_db)
  let fc = -1
  let pm = 999
  let j = 1
  while j < points
    if ((gain_db[j-1] >= 0) & (gain_db[j] < 0)) | ((gain_db[j-1] < 0) & (gain_db[j] >= 0))
      let frac = gain_db[j-1] / (gain_db[j-1] - gain_db[j])
      let phase_here = phase_deg[j-1] + frac * (phase_deg[j] - phase_deg[j-1])
      let margin = 180 + phase_here - 360 * floor((180 + phase_here) / 360 + 0.5)
      if margin < pm
        let pm = margin
        let fc = freq[j-1] * (freq[j] / freq[j-1]) ^ frac
      end
    end
    let j = j + 1
  end
  if fc < 0
    let pm = -999
  end

  let p2 = -1
  meas ac p2 when phase_deg=-135 fall=1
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
