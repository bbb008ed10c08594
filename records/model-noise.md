# Integrated output noise

Output noise of the whole regulator from `.noise`, integrated from 10 Hz to 1 MHz (20 points a decade), in each mode at its two loads. The rms is integrated by the model's own code and by ngspice (onoise_total).

Made by `make records` (`python3 -m model.records`) at commit 434dcd2-dirty: the working tree differed from that commit only in the curve pictures under doc/curves, which `make curves` was redrawing at the same time.

| corner | mode | load (mA) | rms (uV) | ngspice rms (uV) | density at 100 kHz (nV/rtHz) |
|---|---|---|---|---|---|
| tt | slow | 0 | 281.8 | 281.4 | 68.4 |
| tt | slow | 1 | 280.4 | 279.9 | 47.1 |
| tt | fast | 1 | 280.3 | 279.8 | 35.1 |
| tt | fast | 10 | 280.3 | 279.8 | 35.1 |
| slow | slow | 0 | 277.4 | 277.0 | 51.3 |
| slow | slow | 1 | 276.5 | 276.0 | 35.0 |
| slow | fast | 1 | 276.8 | 276.4 | 26.6 |
| slow | fast | 10 | 276.8 | 276.4 | 26.6 |
| fast | slow | 0 | 290.2 | 289.8 | 84.4 |
| fast | slow | 1 | 288.1 | 287.7 | 59.0 |
| fast | fast | 1 | 287.6 | 287.2 | 45.2 |
| fast | fast | 10 | 287.6 | 287.2 | 45.2 |

```
# command: signoff sim model/records.toml noise --corner tt --samples 0 -j 2
noise tt: noise_slow_0ma_uv=281.78, noise_slow_1ma_uv=280.36, noise_fast_1ma_uv=280.27, noise_fast_10ma_uv=280.26
Not a sign-off. Schematic of bgr_switch, r3_trim, ea, divider, mode_ls and 1 more; runs in build/signoff/model-records.sim.noise/spec
# exit status: 0
# command: signoff sim model/records.toml noise --corner slow --samples 0 -j 2
noise slow: noise_slow_0ma_uv=277.38, noise_slow_1ma_uv=276.47, noise_fast_1ma_uv=276.84, noise_fast_10ma_uv=276.83
Not a sign-off. Schematic of bgr_switch, r3_trim, ea, divider, mode_ls and 1 more; runs in build/signoff/model-records.sim.noise/spec
# exit status: 0
# command: signoff sim model/records.toml noise --corner fast --samples 0 -j 2
noise fast: noise_slow_0ma_uv=290.2, noise_slow_1ma_uv=288.13, noise_fast_1ma_uv=287.61, noise_fast_10ma_uv=287.61
Not a sign-off. Schematic of bgr_switch, r3_trim, ea, divider, mode_ls and 1 more; runs in build/signoff/model-records.sim.noise/spec
# exit status: 0
```
