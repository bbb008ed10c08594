# jinsupply

jinsupply is a 1.8 V low-dropout regulator IP for the synthesizer and baseband rail of a
low-power radio chip on SKY130. It runs from a 2.1 to 4.5 V input with only its own 200 pF
on-chip output capacitor, and it carries its own bandgap reference, start-up and loop. One
pin, MODE, selects a fast bias for 1 to 10 mA bursts or a slow bias for 0 to 1 mA sleep. The
headline figure is a dip of at most 60 mV on a 1 to 10 mA load step with 1 us edges in fast
mode.

```
VIN ──┬───────────────┬──────────────────────────────┬──────────────┐
      │               │                              │              │
 bgr_startup ──▶ bgr_core ──VREF──RC──REF──▶ ea (folded cascode, ──gate──▶ pass PMOS
                  ▲ VG │ R3B    IFLAT ────▶   native NMOS pair)             │
              bgr_opamp┘        IBLEED ──┐    tail × FAST    Cc ◀────────── VOUT ──┬── 200 pF
VDIG, MODE ──▶ mode_ls ──▶ FAST, FASTB   │    FB ◀── divider, Cff ◀──────────────┤
VDIG, TRIM ──▶ r3_trim (R3B to VSS)      │                                        │
                                         └──────▶ 10 uA bleeder ◀──────────────┘
VSS ─────────────────────────────────────────────────────────────────────────────
```

## Results

The table is copied from `build/signoff/jinsupply/spec/table.md`, which the sign-off run of
`.ci/run` writes. Every figure comes from ngspice runs of the schematic netlists (no layout is
drawn yet), is the worst over the corners and conditions that its row names, and names where it
was found. Stretch rows gate nothing. Rows that are not met or not built yet are on the open
list, `signoff/pending`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output voltage, lowest over 2.1-4.5 V input, 0-1 mA slow and 1-10 mA fast, mean - 3 sigma | at least 1.71 | 1.7564 | V | tt temp=-40, 3sigma of 30 samples | 1.7564 | 1.839 | met on the schematic |
| Output voltage, highest over 2.1-4.5 V input, 0-1 mA slow and 1-10 mA fast, mean + 3 sigma | at most 1.89 | 1.8468 | V | slow temp=-40, 3sigma of 30 samples | 1.7598 | 1.8468 | met on the schematic |
| Dropout at 10 mA in fast mode (output 2 % below its value at 2.5 V input) | at most 300 | 163.64 | mV | slow temp=-40 | 39.563 | 163.64 | met on the schematic |
| Dip on a 1 to 10 mA load step with 1 us edges, fast mode | at most 60 | 27.14 | mV | slow temp=85 vdd=2.1 | 10.897 | 27.14 | met on the schematic |
| Supply rejection at 100 kHz, 10 mA, fast mode | at least 26 | 27.671 | dB | slow temp=85 vdd=2.1 | 27.671 | 35.022 | met on the schematic |
| Supply rejection at 1 MHz, 10 mA, fast mode | at least 16 | 8.8159 | dB | slow temp=85 vdd=2.1 | 8.8159 | 16.63 | missed on the schematic (stretch) |
| Regulation loop phase margin, fast mode, worst over 1 to 10 mA | at least 45 | 61.96 | deg | fast temp=-40 vdd=4.5 | 61.96 | 69.311 | met on the schematic |
| Regulation loop phase margin, slow mode, worst over 0 to 1 mA | at least 45 | 88.278 | deg | tt temp=-40 vdd=4.5 | 88.278 | 100.95 | met on the schematic |
| Bandgap loop phase margin (its op-amp closing the reference loop) | at least 45 | 74.115 | deg | fast temp=85 vdd=2.1 | 74.115 | 90.041 | met on the schematic |
| Bandgap op-amp input offset, sigma of mismatch | at most 0.5 | 0.28978 | mV | tt, sigma of 30 samples | 0.28978 | 0.28978 | met on the schematic |
| Quiescent current in fast mode, worst of 1 and 10 mA loads | at most 160 | 83.119 | uA | tt temp=-40 vdd=4.5 | 75.11 | 83.119 | met on the schematic |
| Quiescent current in slow mode, worst of 0 and 1 mA loads | at most 40 | 24.581 | uA | tt temp=-40 vdd=4.5 | 23.294 | 24.581 | met on the schematic |
| Output noise density at 100 kHz, from .noise, worst of the modes and their loads | at most 500 | 83.35 | nV/rtHz | fast | 54.068 | 83.35 | met on the schematic (stretch) |
| Output at the end of the start-up window, after an input ramp from 0 V with every node at 0 | at least 1.71, at most 1.89 | 1.7977 | V | fast | 1.7977 | 1.8013 | met on the schematic |
| Output at the end of the start-up window, every mismatch sample at the slow corner | at least 1.71, at most 1.89 | 1.7585 | V | slow sample 8 | 1.7585 | 1.8302 | met on the schematic |
| Whole regulator through sleep, wake, burst and sleep: worst output error after start-up | at most 5 | 1.0961 | % | tt | 1.0961 | 1.0961 | met on the schematic |
| Whole regulator through sleep, wake, burst and sleep: worst output error after start-up | at most 5 | 1.3013 | % | fast | 0.8848 | 1.3013 | met on the schematic |
| Python model against the transistors: output at 1 mA over -40 to 85 C, worst difference | at most 3 |  | mV |  |  |  | not measured |
| Self-checking bench of the control logic around its model: failed checks | at most 0 |  |  |  |  |  | not measured |
| Reset test in Icarus: outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Worst setup or hold slack of the routed logic at the slow corner, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Worst setup or hold slack of the routed logic at the fast corner, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Routing and antenna violations of the routed logic | at most 0 |  |  |  |  |  | not measured |
| Highest output during start-up, every case of the startup bench | at most 1.89 | 1.8013 | V | tt | 1.7977 | 1.8013 | met on the schematic |
| Dip on a 1 to 10 mA step with 1 us edge, 2 us after MODE rises from slow mode at 1 mA | at most 60 | 21.252 | mV | fast | 14.991 | 21.252 | met on the schematic |
| Output excursion in slow mode at no load when the input moves by 1 V in 20 us and back | at most 90 | 188.82 | mV | fast | 171.93 | 188.82 | missed on the schematic |
| Output ripple 120 to 200 us after the out-of-contract 1 mA release in slow mode (no limit cycle) | at most 5 | 0.021 | mV | tt | 0.015 | 0.021 | met on the schematic |
| Outside the stated conditions: fast mode with the load released from 1 mA to none | at most 90 | 77.653 | mV | tt | 47.571 | 77.653 | met on the schematic (stretch) |
| Outside the stated conditions: slow mode, 0 to 1 mA in 1 us, dip | at most 90 | 275.78 | mV | fast | 190.21 | 275.78 | missed on the schematic (stretch) |
| Outside the stated conditions: slow mode, 1 mA to 0 in 1 us, overshoot | at most 90 | 242.79 | mV | fast | 172.05 | 242.79 | missed on the schematic (stretch) |
| Outside the stated conditions: VDIG missing with the input up, 1 mA, output error | at most 5 | 0.12762 | % | fast | 0.006337 | 0.12762 | met on the schematic (stretch) |

## Conditions of use

The radio raises MODE only while its load draws at least 1 mA, and steps the load to 10 mA no
sooner than 2 us after MODE rises. In fast mode the load moves between 1 and 10 mA with edges of
1 us or longer. In slow mode it stays between 0 and 1 mA and changes no faster than
(I + 10 uA)/50 us. What happens outside these conditions is measured in the out-of-contract
rows of the table.

## Drawn core

The bandgap core (start-up, core with its pnp array and resistors, and op-amp) is drawn in
Magic, and every regulator bench simulates its extracted netlist. The picture is made from the
built layouts by `tools/layout_png.py` (`make picture`); from left to right, bgr_core,
bgr_opamp and bgr_startup.

![drawn bandgap core](doc/bgr_layout.png)

## Use

Two commands do all the set-up on a fresh machine with the tools below installed:

```
make typical   # the whole regulator at the typical corner, printing its figures
make test      # builds the netlists and layouts and runs the sign-off on every configuration in signoff/
```

`.ci/run` installs the packages it needs and runs `make test`. Other targets:

```
make layout      # build/layout/CELL.gds of the three drawn cells
make crossings   # each block's shortest bench at the corner crossings, into records/ (outside CI)
make picture     # doc/bgr_layout.png from the layouts, with KLayout's Python ($PYTHON_EXE)
make logic       # the control logic's testbench and reset test in Icarus
make flow        # the control logic through the OpenROAD flow, with its slack and violations
make cosim       # the control logic compiled for ngspice's d_cosim
make ctrl_cosim  # the control logic alone in ngspice through d_cosim
```

The project needs `signoff`, the sign-off command of this design environment, together with
xschem, ngspice 45, Magic and the sky130A PDK under `$PDK_ROOT`. The control logic needs
Icarus Verilog, Yosys, OpenROAD and its flow under `/opt/orfs/flow` (or `$FLOW_HOME`). The last line that
`signoff run` prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failing item is on the open list in `signoff/pending`, which `make test` prints
first. `signoff/jinsupply.toml` holds the regulator's rows, and `signoff/bgr.toml` the drawn
core with its DRC, LVS and bandgap loop row.

## Layout of the project

| folder | contents |
|---|---|
| `cells/` | leaf cells: netlist sources (`.cir`) and the xschem schematics made from them (`.sch`) |
| `rtl/` | the control logic ldo_ctrl in SystemVerilog |
| `flow/` | the OpenROAD flow's configuration, constraints and script for ldo_ctrl |
| `spice/` | hand-written SPICE levels above the leaves: `bgr`, `ldo_core`, `ldo_open`, `ldo` |
| `layout/` | one Magic Tcl script for each drawn cell |
| `benches/` | plain ngspice testbenches, one per bench of the sign-off |
| `signoff/` | the sign-off configurations, the locked limits and the open list |
| `crossings/` | the configuration of the corner crossings run outside CI |
| `records/` | results of runs too long for CI, with the command that made them |
| `tests/logic/` | the logic's testbench with its regulator model, its reset test and their script |
| `tests/faults/` | planted faults that the sign-off applies to a copy |
| `tools/` | the schematic generator and the layout picture script |
| `doc/` | design notes, design review, design failures, layout picture |
