jinsupply dc: output over the input range, slow mode at 0 and 1 mA, fast mode at 1 and 10 mA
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
Bmode mode_src 0 V = {vdig} * v(fast_sel)
Rmode mode_src mode 1k
Vsel fast_sel 0 dc 0

* load: vprog volts give as many amps, falling to zero below 0.3 V
Vprog prog 0 dc 0
Vsense vout vload 0
Bload vload 0 I = v(prog) * min(1, max(v(vload), 0) / 0.3)

Xdut vin 0 vout vdig mode ldo

.control
set num_threads=1
set lowest = 100
set highest = 0

* slow mode, 0 and 1 mA
alter vsel dc = 0
foreach load 0 1e-3
  alter vprog dc = $load
  dc vin 2.1 4.5 0.02
  let low = vecmin(v(vout))
  let high = vecmax(v(vout))
  echo "slow at $load A: $&low to $&high V"
  if low < $lowest
    set lowest = "$&low"
  end
  if high > $highest
    set highest = "$&high"
  end
end

* fast mode, 1 and 10 mA
alter vsel dc = 1
foreach load 1e-3 10e-3
  alter vprog dc = $load
  dc vin 2.1 4.5 0.02
  let low = vecmin(v(vout))
  let high = vecmax(v(vout))
  echo "fast at $load A: $&low to $&high V"
  if low < $lowest
    set lowest = "$&low"
  end
  if high > $highest
    set highest = "$&high"
  end
end

echo "vout_min_v = $lowest"
echo "vout_max_v = $highest"
.endc
.end
