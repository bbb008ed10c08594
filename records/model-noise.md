# Integrated output noise

Output noise of the whole regulator from `.noise`, integrated from 10 Hz to 1 MHz (20 points a decade), in each mode at its two loads. The rms is integrated by the model's own code and by ngspice (onoise_total).

Made by `make records` (`python3 -m model.records`) at commit 2ee500b-dirty.

| corner | mode | load (mA) | rms (uV) | ngspice rms (uV) | density at 100 kHz (nV/rtHz) |
|---|---|---|---|---|---|
| tt | slow | 0 | 281.5 | 281.1 | 67.6 |
| tt | slow | 1 | 280.1 | 279.6 | 46.0 |
| tt | fast | 1 | 280.3 | 279.8 | 35.1 |
| tt | fast | 10 | 280.3 | 279.8 | 35.1 |
| slow | slow | 0 | 277.3 | 276.9 | 51.3 |
| slow | slow | 1 | 276.4 | 276.0 | 34.8 |
| slow | fast | 1 | 276.8 | 276.4 | 26.6 |
| slow | fast | 10 | 276.8 | 276.4 | 26.6 |
| fast | slow | 0 | 289.7 | 289.2 | 82.7 |
| fast | slow | 1 | 287.6 | 287.2 | 56.9 |
| fast | fast | 1 | 287.6 | 287.2 | 45.2 |
| fast | fast | 10 | 287.6 | 287.2 | 45.2 |

```
# command: signoff sim model/records.toml noise --corner tt --samples 0 -j 2
noise tt: noise_slow_0ma_uv=281.5, noise_slow_1ma_uv=280.07, noise_fast_1ma_uv=280.26, noise_fast_10ma_uv=280.26
Not a sign-off. Schematic of bgr_switch, r3_trim, ea, divider, mode_ls and 1 more; runs in build/signoff/model-records.sim.noise/spec
# exit status: 0
# command: signoff sim model/records.toml noise --corner slow --samples 0 -j 2
noise slow: noise_slow_0ma_uv=277.31, noise_slow_1ma_uv=276.4, noise_fast_1ma_uv=276.84, noise_fast_10ma_uv=276.83
Not a sign-off. Schematic of bgr_switch, r3_trim, ea, divider, mode_ls and 1 more; runs in build/signoff/model-records.sim.noise/spec
# exit status: 0
# command: signoff sim model/records.toml noise --corner fast --samples 0 -j 2
noise fast: noise_slow_0ma_uv=289.67, noise_slow_1ma_uv=287.6, noise_fast_1ma_uv=287.61, noise_fast_10ma_uv=287.61
Not a sign-off. Schematic of bgr_switch, r3_trim, ea, divider, mode_ls and 1 more; runs in build/signoff/model-records.sim.noise/spec
# exit status: 0
```
