# jinsupply

jinsupply is a 1.8 V low-dropout regulator IP for the synthesizer and baseband rail of a
low-power radio chip on SKY130. It runs from a 2.1 to 4.5 V input with only its own 200 pF
on-chip output capacitor, and it carries its own bandgap reference, start-up and loop. One
pin, MODE, selects a fast bias for 1 to 10 mA bursts or a slow bias for 0 to 1 mA sleep. The
headline figure is a dip of at most 60 mV on a 1 to 10 mA load step with 1 us edges in fast
mode. EN turns it on and off, a brown-out lockout holds it off while the input is too low for
its reference, a slope feed-forward keeps the output steady through input steps in slow mode,
a 4-bit word trims the reference once at test, PGOOD reports the output up (with hysteresis and
a filter that rides through load steps), and `ldo_ctrl`, a small synthesisable controller on
the radio's 32.768 kHz clock, drives EN, MODE and the trim word from the radio's requests. The datasheet is
[doc/datasheet.md](doc/datasheet.md).

```
VIN ─┬── bgr_switch (header, off: supply and DONE to VSS) ──┐
     │                                                      ▼
     │   bgr_startup ──DONE──▶ bgr_core ──VREF──RC──REF──▶ ea (folded cascode, ──gate──▶ pass PMOS
     │                          ▲ VG │ R3B   IFLAT ────▶   native NMOS pair)      ▲      │
     │                      bgr_opamp┘        IBLEED ──┐   tail × FAST    Cc ◀───┼───── VOUT ──┬── 200 pF
     │   VDIG, TRIM ──▶ r3_trim (R3B to VSS)           │   FB ◀── divider, Cff ◀─┼──────────────┤
     │   VDIG, EN, MODE ──▶ mode_ls ──▶ ON, OFF, FAST, FASTB    │ TAP            │              │
     │   lockout (VIN too low: OFFA, ONA, DONEA) ─────▶ ea, divider, slope, pgood │              │
     │   slope (dVIN/dt, slow mode only) ─────────────────────────────────────────┘              │
     │                                                 │   pgood (TAP against VREF, hysteresis,   │
     │                                                 │   falling-edge filter, DONEA) ──▶ PGOOD  │
     │                                                 └──▶ 10 uA bleeder, off: VOUT discharge ◀──┘
VSS ──────────────────────────────────────────────────────────────────────────────────────────

radio ──clk, rst_n, en_req, mode_req, trim_we, trim_d──▶ ldo_ctrl ──EN, MODE, TRIM[3:0]──▶ regulator
                                                 ▲                                         │
                                                 └────────────── PGOOD ◀───────────────────┘
```

## Results

The table comes from the sign-off run of `.ci/run` on a clean clone at commit fdb105a with an
empty HOME (`build/signoff/jinsupply/spec/table.md`, with the From column added). In every
regulator bench the three bandgap cells and the loop (the pass device with Cc, the error
amplifier and the divider with Cff) are simulated from their extracted layouts (capacitance
only) and the other blocks from their schematic netlists; the offset row simulates the
extracted op-amp alone, the slope_idle row the slope cell's schematic alone, the pgood
hysteresis row the power good's schematic with the extracted divider, the model row compares
the Python model with those transistors, and the logic rows come from the RTL in Icarus and
from the routed logic. The Status column is the sign-off's own word, which says "on the
schematic" because the regulator still has blocks that are not drawn. Each figure is the
worst over the corners and conditions that its row names, and says where it was found.
Stretch rows gate nothing. The run ended in SIGNOFF OPEN for jinsupply, with two rows missed,
both on the open list (`signoff/pending`) with their recorded attempts: the brown-out dip to
1.84 V just above the lockout's trip (2.087 V at fast) and the slow-mode line step with 5 us
edges (807 mV at fast). All four planted faults were caught. The bgr, pass, ea and divider
configurations ended in SIGNOFF PASS: DRC with no errors in either deck, LVS match, each
cell's own row and its layout fault caught. The run took 1272 s of wall time on 8 cores. The
jinsupply configuration's runs took 153.2 core-minutes, 0.9 of them the logic's flow, which is
over the project's budget of 150 (on the open list), and none took over 102 s
(`make coretime`; the design notes give each bench's share).

The regulator has no current limit yet: a short on VOUT draws about 0.68 A at tt. A limit
was designed and met its own rows, but it acts below 10 mA near dropout in some mismatch
samples, so it is kept as a recorded patch (`records/current-limit.patch`) and is on the open
list, as is the slow-mode output window (`records/output-window.patch`).
The [datasheet](doc/datasheet.md) has the per-corner figures, the curves and what was not
measured.

| Row | Limit | Worst | Unit | Where | Least | Greatest | From | Status |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Output voltage, lowest over 2.1-4.5 V input, 0-1 mA slow and 1-10 mA fast, mean - 3 sigma | at least 1.71 | 1.7571 | V | fast temp=-40, 3sigma of 30 samples | 1.7571 | 1.8389 | extracted core and loop, schematic rest | met on the schematic |
| Output voltage, highest over 2.1-4.5 V input, 0-1 mA slow and 1-10 mA fast, mean + 3 sigma | at most 1.89 | 1.849 | V | slow temp=-40, 3sigma of 30 samples | 1.7644 | 1.849 | extracted core and loop, schematic rest | met on the schematic |
| Dropout at 10 mA in fast mode (output 2 % below its value at 2.5 V input) | at most 300 | 165.75 | mV | slow temp=-40 | 38.616 | 165.75 | extracted core and loop, schematic rest | met on the schematic |
| Dip on a 1 to 10 mA load step with 1 us edges, fast mode | at most 60 | 29.436 | mV | slow temp=85 vdd=2.1 | 11.951 | 29.436 | extracted core and loop, schematic rest | met on the schematic |
| Supply rejection at 100 kHz, 10 mA, fast mode | at least 26 | 27.069 | dB | slow temp=85 vdd=2.1 | 27.069 | 34.352 | extracted core and loop, schematic rest | met on the schematic |
| Supply rejection at 1 MHz, 10 mA, fast mode | at least 16 | 8.2347 | dB | slow temp=85 vdd=2.1 | 8.2347 | 15.937 | extracted core and loop, schematic rest | missed on the schematic (stretch) |
| Regulation loop phase margin, fast mode, worst over 1 to 10 mA | at least 45 | 61.506 | deg | fast temp=-40 vdd=4.5 | 61.506 | 68.555 | extracted core and loop, schematic rest | met on the schematic |
| Regulation loop phase margin, slow mode, worst over 0 to 1 mA | at least 45 | 91.183 | deg | fast temp=-40 vdd=4.5 | 91.183 | 103.37 | extracted core and loop, schematic rest | met on the schematic |
| Bandgap loop phase margin (its op-amp closing the reference loop) | at least 45 | 74.043 | deg | fast temp=85 vdd=2.1 | 74.043 | 88.895 | extracted core and loop, schematic rest | met on the schematic |
| Bandgap op-amp input offset, sigma of mismatch | at most 0.5 | 0.24138 | mV | tt, sigma of 30 samples | 0.24138 | 0.24138 | extracted op-amp | met |
| Quiescent current in fast mode, worst of 1 and 10 mA loads | at most 160 | 84.387 | uA | tt temp=-40 vdd=4.5 | 75.887 | 84.387 | extracted core and loop, schematic rest | met on the schematic |
| Quiescent current in slow mode, worst of 0 and 1 mA loads | at most 40 | 25.883 | uA | tt temp=-40 vdd=4.5 | 24.203 | 25.883 | extracted core and loop, schematic rest | met on the schematic |
| Output noise density at 100 kHz, from .noise, worst of the modes and their loads | at most 500 | 97.213 | nV/rtHz | fast | 54.985 | 97.213 | extracted core and loop, schematic rest | met on the schematic (stretch) |
| Output at the end of the start-up window, after an input ramp from 0 V with every node at 0 | at least 1.71, at most 1.89 | 1.8041 | V | tt | 1.8002 | 1.8041 | extracted core and loop, schematic rest | met on the schematic |
| Output at the end of the start-up window, every mismatch sample at the slow corner | at least 1.71, at most 1.89 | 1.8298 | V | slow sample 5 | 1.7744 | 1.8298 | extracted core and loop, schematic rest | met on the schematic |
| Whole regulator through sleep, wake, burst and sleep: worst output error after start-up | at most 5 | 1.2987 | % | tt | 1.2987 | 1.2987 | extracted core and loop, schematic rest | met on the schematic |
| Whole regulator through sleep, wake, burst and sleep: worst output error after start-up | at most 5 | 1.2987 | % | tt | 1.0821 | 1.2987 | extracted core and loop, schematic rest | met on the schematic |
| Python model against the transistors: output at 1 mA over -40 to 85 C, worst difference | at most 3 | 1.2095 | mV | slow | 0.6588 | 1.2095 | model against the extracted core and loop, schematic rest | met on the schematic |
| Self-checking bench of the control logic around its model: failed checks | at most 0 | 0 |  | tt | 0 | 0 | RTL in Icarus | met |
| Reset test in Icarus: outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | RTL in Icarus | met |
| Worst setup or hold slack of the routed logic at the slow corner, 5 % derate | at least 0 | 0.5759 | ns | tt | 0.5759 | 0.5759 | routed logic (OpenROAD) | met |
| Worst setup or hold slack of the routed logic at the fast corner, 5 % derate | at least 0 | 0.105 | ns | tt | 0.105 | 0.105 | routed logic (OpenROAD) | met |
| Routing and antenna violations of the routed logic | at most 0 | 0 |  | tt | 0 | 0 | routed logic (OpenROAD) | met |
| Highest output during start-up, every case of the startup bench, with 100 us and 10 ms input ramps | at most 1.89 | 1.8538 | V | fast ramp=10m | 1.8002 | 1.8538 | extracted core and loop, schematic rest | met on the schematic |
| Dip on a 1 to 10 mA step with 1 us edge, 2 us after MODE rises from slow mode at 1 mA | at most 60 | 23.587 | mV | fast | 16.545 | 23.587 | extracted core and loop, schematic rest | met on the schematic |
| Output excursion in slow mode at no load and at 1 mA when the input moves by 1 V in 20 us and back | at most 90 | 87.294 | mV | slow edge=20u | 67.779 | 87.294 | extracted core and loop, schematic rest | met on the schematic |
| Output excursion in slow mode at no load and at 1 mA when the input moves with 5 us edges to 2.2 V and back (up by 1 V from below 2.7 V) | at most 90 | 807.17 | mV | fast edge=5u | 160.36 | 807.17 | extracted core and loop, schematic rest | missed on the schematic |
| Standing current of the slope detector into the pass gate, either sign, slow mode, mean + 3 sigma | at most 20 | 10.628 | nA | tt temp=-40, 3sigma of 30 samples | -4.1729 | 10.628 | slope cell schematic alone | met on the schematic |
| Highest output after the input falls to 0, 0.5, 1.0, 1.5 or 1.84 V (just above the lockout's highest trip) for 10 or 100 us with 10 us edges, slow mode at 1 mA | at most 1.89 | 2.087 | V | fast hold=10u vlow=1.84 | 1.8002 | 2.087 | extracted core and loop, schematic rest | missed on the schematic |
| R3 trim: smallest step between neighbouring codes, in % of the output at code 8 (every step upward) | at least 0.4 | 0.47739 | % | fast | 0.47739 | 0.48035 | extracted core and loop, schematic rest | met on the schematic |
| R3 trim: largest step between neighbouring codes, in % of the output at code 8 | at most 0.6 | 0.53267 | % | fast | 0.52783 | 0.53267 | extracted core and loop, schematic rest | met on the schematic |
| R3 trim: output at code 0 against code 8 | at most -3.5 | -3.949 | % | fast | -3.9628 | -3.949 | extracted core and loop, schematic rest | met on the schematic |
| R3 trim: output at code 15 against code 8 | at least 3 | 3.4155 | % | fast | 3.4155 | 3.4304 | extracted core and loop, schematic rest | met on the schematic |
| Output error after the one-time trim at 27 C, slow mode at 1 mA, every mismatch sample | at most 0.3 | 0.2367 | % | tt sample 24 | 0.0017 | 0.2367 | extracted core and loop, schematic rest | met on the schematic |
| Output ripple 120 to 200 us after the out-of-contract 1 mA release in slow mode (no limit cycle) | at most 5 | 0.032 | mV | slow | 0.011 | 0.032 | extracted core and loop, schematic rest | met on the schematic |
| Outside the stated conditions: fast mode with the load released from 1 mA to none | at most 90 | 77.923 | mV | tt | 49.286 | 77.923 | extracted core and loop, schematic rest | met on the schematic (stretch) |
| Outside the stated conditions: slow mode, 0 to 1 mA in 1 us, dip | at most 90 | 285.2 | mV | fast | 198.67 | 285.2 | extracted core and loop, schematic rest | missed on the schematic (stretch) |
| Outside the stated conditions: slow mode, 1 mA to 0 in 1 us, overshoot | at most 90 | 255.81 | mV | fast | 181.37 | 255.81 | extracted core and loop, schematic rest | missed on the schematic (stretch) |
| VDIG missing with the input up: the regulator is off, highest output | at most 0.1 | 1.7863e-06 | V | fast | 3.1061e-09 | 1.7863e-06 | extracted core and loop, schematic rest | met on the schematic |
| VDIG missing with the input up: the regulator is off, input current | at most 1000 | 11.062 | nA | fast | 0.20561 | 11.062 | extracted core and loop, schematic rest | met on the schematic |
| Wake-up from EN rising to the output within 5 % of its final level, slow mode at 0.1 mA | at most 400 | 262.69 | us | slow | 165.46 | 262.69 | extracted core and loop, schematic rest | met on the schematic |
| Output 50 us after EN falls, at 0.1 mA in slow mode and at 10 mA in fast mode | at most 0.1 | 1.5448e-05 | V | fast temp=85 | -1.6234e-09 | 1.5448e-05 | extracted core and loop, schematic rest | met on the schematic |
| Input current with EN low, before the first enable and after a turn-off | at most 1000 | 9.5368 | nA | tt | 9.3781 | 9.5368 | extracted core and loop, schematic rest | met on the schematic |
| Output when PGOOD rises, with the input arriving 100 us after EN | at least 1.71 | 1.7742 | V | slow | 1.7742 | 1.7868 | extracted core and loop, schematic rest | met on the schematic |
| Output 1 ms after EN returns from 1, 3 or 300 periods of 32.768 kHz low, every mismatch sample at the slow corner | at least 1.71, at most 1.89 | 1.7742 | V | slow offclocks=300 sample 13 | 1.7742 | 1.819 | extracted core and loop, schematic rest | met on the schematic |
| Input at which the brown-out lockout's comparator releases, on a slow rise with EN high, mean + 3 sigma | at most 1.95 | 1.8995 | V | slow temp=-40, 3sigma of 30 samples | 1.8188 | 1.8995 | extracted core and loop, schematic rest | met on the schematic |
| Brown-out lockout's trip on a slow fall, above the input at which the core's current falls to half its value at 2.1 V, mean - 3 sigma | at least 50 | 60.706 | mV | fast temp=-40, 3sigma of 30 samples | 60.706 | 116.37 | extracted core and loop, schematic rest | met on the schematic |
| Input at which the brown-out lockout's comparator releases, on a slow rise with EN high, at 85 C | at most 1.95 | 1.6882 | V | slow temp=85 | 1.641 | 1.6882 | extracted core and loop, schematic rest | met on the schematic |
| Brown-out lockout's trip above the input at which the core's current falls to half its value at 2.1 V, at 85 C | at least 50 | 125.84 | mV | fast temp=85 | 125.84 | 139.17 | extracted core and loop, schematic rest | met on the schematic |
| Releases of the brown-out lockout while a 10 Ohm source sags from 2.4 to 1.5 V at 0.5 V/ms and back, fast mode at 10 mA | at most 3 | 1 |  | tt | 1 | 1 | extracted core and loop, schematic rest | met on the schematic |
| PGOOD rises while a 10 Ohm source sags from 2.4 to 1.5 V at 0.5 V/ms and back, fast mode at 10 mA | at most 3 | 1 |  | tt | 1 | 1 | extracted core and loop, schematic rest | met on the schematic |
| PGOOD rises through half of VDIG with the output under 1.71 V, from the power-up through a 10 Ohm source sagging from 2.4 to 1.5 V at 0.5 V/ms and back, fast mode at 10 mA | at most 0 | 0 |  | tt | 0 | 0 | extracted core and loop, schematic rest | met on the schematic |
| Power good's hysteresis at VOUT, rising trip less falling trip, the cell with its divider and an ideal reference | at least 15 | 22.849 | mV | fast temp=-40 | 22.849 | 32.106 | extracted divider, schematic power good | met on the schematic |
| Lowest PGOOD, in % of VDIG, through a 1 to 10 mA step with 1 us edges in fast mode, settled and 2 us after MODE rises at 1 mA | at least 90 | 100 | % | slow temp=85 sample 1 | 100 | 100 | extracted core and loop, schematic rest | met on the schematic |
| Output excursion that MODE falling adds, 2 us after the load falls from 10 to 1 mA in 1 us in fast mode: rise above the release's own peak, or dip under the level before | at most 30 | 2.876 | mV | slow temp=-40 | 0.916 | 2.876 | extracted core and loop, schematic rest | met on the schematic |


## Conditions of use

The radio raises MODE only while its load draws at least 1 mA, and steps the load to 10 mA no
sooner than 2 us after MODE rises. In fast mode the load moves between 1 and 10 mA with edges of
1 us or longer. In slow mode it stays between 0 and 1 mA and changes no faster than
(I + 10 uA)/50 us. What happens outside these conditions is measured in the out-of-contract
rows of the table.

## Drawn blocks

The bandgap core (start-up, core with its pnp array and resistors, and op-amp) and the loop
(the pass device with Cc, the EA and the divider with Cff) are drawn in Magic, one Tcl script a
cell in `layout/`, and every regulator bench simulates their extracted netlists with
capacitance. The pass device, EA and divider come back with each device's fingers merged
(`make pex`), so the 500 fingers of the pass device are five devices again. Each cell's area is
the sign-off's `area_um2`; DRC (KLayout's deck and Magic's full rules) finds no error and LVS
matches in every one.

| cell | configuration | area (um²) |
|---|---|---|
| bgr_core | bgr | 23,645 |
| bgr_opamp | bgr | 9,109 |
| bgr_startup | bgr | 5,886 |
| pass | pass | 18,442 |
| ea | ea | 17,170 |
| divider | divider | 25,754 |

The pictures are made from the built layouts by `tools/layout_png.py` (`make picture`). The
bandgap core, from left to right bgr_core, bgr_opamp and bgr_startup:

![drawn bandgap core](doc/bgr_layout.png)

The loop, from left to right pass, ea and divider:

![drawn loop](doc/loop_layout.png)

## Use

Two commands do all the set-up on a fresh machine with the tools below installed:

```
make typical   # the whole regulator at the typical corner, printing its figures
make test      # builds the netlists and layouts and runs the sign-off on every configuration in signoff/
```

`.ci/run` installs the packages it needs and runs `make test`. Other targets:

```
make layout      # build/layout/CELL.gds of the six drawn cells
make pex         # build/pex/CELL.spice: Magic's extraction of the loop with each device's fingers merged
make crossings   # each block's shortest bench at the corner crossings, into records/ (outside CI)
make records     # the model's mismatch yield and the integrated output noise, into records/ (outside CI)
make unit        # tests of the model's measurements (part of make test)
make picture     # doc/bgr_layout.png and doc/loop_layout.png from the layouts, with KLayout's Python ($PYTHON_EXE)
make logic       # the control logic's testbench and reset test in Icarus
make flow        # the control logic through the OpenROAD flow, with its slack and violations
make cosim       # the control logic compiled for ngspice's d_cosim
make ctrl_cosim  # the control logic alone in ngspice through d_cosim
make curves      # the datasheet's curves at three corners into doc/curves/, with matplotlib (outside CI)
make coretime    # core-minutes of the last regulator sign-off run, bench by bench, from its run folders
```

The project needs `signoff`, the sign-off command of this design environment, together with
xschem, ngspice 45, Magic, the sky130A PDK under `$PDK_ROOT`, numpy and scipy for the
model, and matplotlib for `make curves`. The control logic needs Icarus Verilog, Yosys, OpenROAD and its flow under
`/opt/orfs/flow` (or `$FLOW_HOME`). The last line that
`signoff run` prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failing item is on the open list in `signoff/pending`, which `make test` prints
first. `signoff/jinsupply.toml` holds the regulator's rows, `signoff/bgr.toml` the drawn
core with its DRC, LVS and bandgap loop row, and `signoff/pass.toml`, `signoff/ea.toml` and
`signoff/divider.toml` the drawn loop, each with its DRC, LVS and one row on the cell alone.

## Layout of the project

| folder | contents |
|---|---|
| `cells/` | leaf cells: netlist sources (`.cir`) and the xschem schematics made from them (`.sch`) |
| `rtl/` | the control logic ldo_ctrl in SystemVerilog |
| `flow/` | the OpenROAD flow's configuration, constraints and script for ldo_ctrl |
| `spice/` | hand-written SPICE levels above the leaves: `bgr`, `ldo_open`, `ldo` |
| `layout/` | one Magic Tcl script for each drawn cell |
| `benches/` | plain ngspice testbenches, one per bench of the sign-off |
| `signoff/` | the sign-off configurations, the locked limits and the open list |
| `crossings/` | the configuration of the corner crossings run outside CI |
| `records/` | results of runs too long for CI, with the command that made them |
| `model/` | the Python model of the regulator, its bench and its records (see its README) |
| `tests/` | tests of the model's measurements |
| `tests/logic/` | the logic's testbench with its regulator model, its reset test and their script |
| `tests/faults/` | planted faults that the sign-off applies to a copy |
| `curves/` | the runs behind the datasheet's curves (`make curves`) |
| `tools/` | the schematic generator, the extraction and finger-merging scripts, the layout picture script, the curve script and the core-minutes tally |
| `doc/` | datasheet, design notes, design review, design failures, layout picture and curves |
