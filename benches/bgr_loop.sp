jinsupply bgr_loop: bandgap reference loop broken at VGO and VG with a Tian probe
.lib ../build/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlists/bgr_core.spice
.include ../build/netlists/bgr_startup.spice
.include ../build/netlists/bgr_opamp.spice
.include ../build/netlists/r3_trim.spice
.include ../spice/bgr.spice
.param vdd=3.3 vdig=1.8

Vin vin_src 0 {vdd}
Rin vin_src vin 50m
Vdig vdig 0 dc {vdig}
X1 vin 0 ref vref iflat ibleed vgo vg done vdig 0 0 0 vdig bgr

* EA and divider bias inputs
XMiflat iflat iflat 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMibleed ibleed ibleed 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Tian probe, op-amp output on the minus side, mirror gates on the plus side
Vprobe vg vgo dc 0 ac 0
Iprobe 0 vg dc 0 ac 0

.control
set num_threads=1
op
let vref_v = v(vref)
print vref_v
save vgo vg vprobe#branch

alter vprobe acmag=1
ac dec 40 10m 100meg
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10m 100meg

* T from the voltage and current injections
let tv = -ac1.v(vgo) / ac1.v(vg)
let ti = ac2.i(vprobe) / (1 - ac2.i(vprobe))
let loop_gain = (tv * ti - 1) / (tv + ti + 2)
let gain_db = db(loop_gain)
let phase_deg = 180 / pi * cph(loop_gain)
let freq = real(ac1.frequency)
let dc_gain_db = gain_db[0]
let dc_phase_deg = phase_deg[0]
print dc_gain_db
print dc_phase_deg

* phase margin at every crossing of 0 dB, keeping the worst
let points = length(gain_db)
let pm_deg = 1000
let ugf_hz = 0
let crossings = 0
let k = 1
while k < points
  if ((gain_db[k-1] >= 0) & (gain_db[k] < 0)) | ((gain_db[k-1] < 0) & (gain_db[k] >= 0))
    let frac = gain_db[k-1] / (gain_db[k-1] - gain_db[k])
    let phase_here = phase_deg[k-1] + frac * (phase_deg[k] - phase_deg[k-1])
    let margin = 180 + phase_here - 360 * floor((180 + phase_here) / 360 + 0.5)
    let crossings = crossings + 1
    if margin < pm_deg
      let pm_deg = margin
      let ugf_hz = freq[k-1] * (freq[k] / freq[k-1]) ^ frac
    end
  end
  let k = k + 1
end
print crossings
print pm_deg
print ugf_hz
.endc
.end
