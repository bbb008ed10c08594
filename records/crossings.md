# Corner crossings

Each block's shortest bench was run once at the crossings of process, passives, supply and
temperature that the specification's ranges allow. These runs are outside CI. The command is

```
make crossings
```

which runs `signoff sim crossings/crossings.toml bgr_loop offset loop dc mode_edge startup
brownout lockout --samples 0 -j 8`. It writes the whole printout to `crossings.txt` and the row
table to `crossings-table.md`, both in this folder. The run recorded here was made from commit
6360e18, with the loop drawn; `git describe` says "dirty" because the run writes
`crossings.txt` itself and documents were being edited, with no circuit, bench or
configuration among them. The bandgap core and the loop (pass device with Cc, error amplifier,
divider) are their extracted layouts (capacitance only, the loop's fingers merged by
`make pex`), and the other blocks are schematics.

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
| EA and pass device | loop | fast-mode margin | 59.1 deg | ss_rc_low_cold | at least 45 deg | met |
| EA and pass device | loop | slow-mode margin | 91.2 deg | ff_rc_high_cold | at least 45 deg | met |
| divider | dc | output, lowest and highest | 1.7944 and 1.8114 V | ff_rc_high_cold, ss_cold_low | 1.71 to 1.89 V | met |
| mode_ls | mode_edge | MODE to FAST, rise and fall | 4.7 and 7.4 ns | ss_cold_low | at most 500 ns (ours) | met |
| start-up | startup | output at the end | 1.796 to 1.811 V | ss_cold_high | 1.71 to 1.89 V | met |
| start-up | startup | highest output | 1.811 V | ss_cold_high | at most 1.89 V | met |
| lockout | lockout | release | 1.527 to 1.921 V | ss_rc_low_cold | at most 1.95 V (ours) | met |
| lockout | lockout | trip above the core's half-current input | 59.9 to 198.4 mV | ff_rc_high_cold | at least 50 mV (ours) | met |
| start-up, lockout and loop | brownout | highest output | 2.127 V | ss_cold_high, 1.84 V for 10 us | at most 1.89 V | missed |

Every dip to 0, 0.5, 1.0 or 1.5 V trips the lockout and stays at or under the level before
the fall at every crossing, including the two that had peaked at 2.079 V (ff) and 2.013 V (ss
with low passives) after a dip to 1.0 V before the lockout. The brownout row misses only for
the dip to 1.84 V, just above the lockout's highest trip, in six of the 80 runs: 2.042 and
1.967 V at tt (10 and 100 us), 2.127 V (ss at 4.5 V, -40 C, 10 us), 2.086 V (ff with high
passives, -40 C, 10 us), and 2.040 and 2.059 V (ff with high passives, 85 C). With the loop
as schematic (commit e707c8b) the same six runs gave 1.964 to 2.068 V. The same case
misses at the sign-off's tt and fast corners and is on the open list, with its attempts in
`brownout_peak.md`. Every other block works at every crossing, and no other row misses. The
lockout's two thin margins are the release at ss with low passives at -40 C (29 mV under our
1.95 V) and the trip with ff and high passives at -40 C (10 mV over our 50 mV).
