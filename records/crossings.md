# Corner crossings

Each block's shortest bench was run once at the crossings of process, passives, supply and
temperature that the specification's ranges allow. These runs are outside CI. The command is

```
make crossings
```

which runs `signoff sim crossings/crossings.toml bgr_loop offset loop dc mode_edge startup
brownout --samples 0 -j 7`. It writes the whole printout to `crossings.txt` and the row table to
`crossings-table.md`, both in this folder. The run recorded here was made from commit 22da663,
whose working tree differed only in two documents (`git describe` says "dirty"). The bandgap
core is the extracted layout (capacitance only), and the other blocks are schematics.

| crossing | process | passives | VIN | temperature |
|---|---|---|---|---|
| ss_cold_low | ss | typical | 2.1 V | -40 C |
| ss_cold_high | ss | typical | 4.5 V | -40 C |
| ff_hot_low | ff | typical | 2.1 V | 85 C |
| ss_rc_low_cold | ss | res and cap low | 2.1 V | -40 C |
| ss_rc_low_hot | ss | res and cap low | 2.1 V | 85 C |
| ff_rc_high_cold | ff | res and cap high | 4.5 V | -40 C |
| ff_rc_high_hot | ff | res and cap high | 4.5 V | 85 C |

tt at 3.3 V and 27 C runs alongside as the reference.

## Results

| block | bench | figure | worst | where | limit | result |
|---|---|---|---|---|---|---|
| bgr | bgr_loop | phase margin | 74.0 deg | ss_rc_low_hot | at least 45 deg | met |
| bgr | bgr_loop | VREF | 0.5977 to 0.6023 V | ff_rc_high_cold (low end) | 0.585 to 0.615 V (ours) | met |
| bgr_opamp | offset | systematic offset | +0.17 to +0.28 mV | ff_rc_high_hot | within 1.5 mV (ours) | met |
| EA and pass device | loop | fast-mode margin | 60.1 deg | ss_rc_low_cold | at least 45 deg | met |
| EA and pass device | loop | slow-mode margin | 93.9 deg | ff_rc_high_cold | at least 45 deg | met |
| divider | dc | output, lowest and highest | 1.7929 and 1.8090 V | ff_rc_high_cold, ss_cold_low | 1.71 to 1.89 V | met |
| mode_ls | mode_edge | MODE to FAST, rise and fall | 4.7 and 7.4 ns | ss_cold_low | at most 500 ns (ours) | met |
| start-up | startup | output at the end | 1.794 to 1.809 V | ss_cold_high | 1.71 to 1.89 V | met |
| start-up | startup | highest output | 1.813 V | ss_rc_low_cold | at most 1.89 V | met |
| start-up | brownout | highest output | 2.079 V | ff_hot_low, 1.0 V for 10 us | at most 1.89 V | missed |

The brownout row misses in three of the 64 brown-out runs: after a dip from 2.1 V to 1.0 V at
85 C it peaks at 2.079 V (ff, 10 us), 2.013 V (ss with low passives, 10 us) and 1.973 V (ss with
low passives, 100 us). The same case meets the row at the three sign-off corners. The cause is
in the design failures ("Output overshoot after a brown-out"), and the case is on the open
list. Every other block works at every crossing, and no other row misses.
