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
                  ▲ VG │        IPTAT ────▶   native NMOS pair)             │
              bgr_opamp┘        IBLEED ──┐    tail × FAST    Cc ◀────────── VOUT ──┬── 200 pF
VDIG, MODE ──▶ mode_ls ──▶ FAST, FASTB   │    FB ◀── divider, Cff ◀──────────────┤
                                         └──────▶ 10 uA bleeder ◀──────────────┘
VSS ─────────────────────────────────────────────────────────────────────────────
```

## Results

RESULTS_TABLE

## Use

Two commands do all the set-up on a fresh machine with the tools below installed:

```
make typical   # the whole regulator at the typical corner, printing its figures
make test      # builds the netlists and runs the sign-off on every configuration in signoff/
```

`.ci/run` installs the packages it needs and runs `make test`.

The project needs `signoff`, the sign-off command of this design environment, together with
xschem, ngspice 45 and the sky130A PDK under `$PDK_ROOT`. The last line that `signoff run`
prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on the open list in `signoff/pending`, which `make test` prints first.

## Layout of the project

| folder | contents |
|---|---|
| `cells/` | leaf cells: netlist sources (`.cir`) and the xschem schematics made from them (`.sch`) |
| `spice/` | hand-written SPICE levels above the leaves: `bgr`, `ldo_open`, `ldo` |
| `benches/` | plain ngspice testbenches, one per bench of the sign-off |
| `signoff/` | the sign-off configuration, the locked limits and the open list |
| `tests/faults/` | planted faults that the sign-off applies to a copy |
| `tools/` | the schematic generator |
| `doc/` | design notes, design review, design failures |
