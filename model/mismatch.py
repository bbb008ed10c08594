"""One mismatch sample of the blocks whose spread the yield record draws: op-amp and EA offset,
core and divider resistors, the pnp pair and the core's mirror legs. Run by the sign-off with
--samples, which sets the sample's seed in its header; the figures go to a JSON file too."""
import json
import os
import sys

from model import decks
from model import equations as eq
from model.spice import SimulationError, run

# Rtop and Rbot as the model builds its divider ratio
TOP = [decks.STRIPS[name] for name, count in eq.TOP_STRIPS.items() for _ in range(count)]
STRINGS = {"r1a": [114] * 22, "r1b": [114] * 22, "rptat": [118] * 2, "r3": [114] * 10 + [26.5],
           "trim8": [5] * 8, "top": TOP, "bottom": [decks.STRIPS["r200"]] * eq.BOTTOM_UNITS}
PNP_CURRENT = 0.45e-6


def deck():
    lines = ["model mismatch sample: offsets, strings, pnp pair and mirror legs",
             ".include header.spice", ".include cells.spice", "",
             "Vin vin 0 dc {vdd}", "Vdig vdig 0 dc {vdig}", ""]

    lines.append("* op-amp, output held 1.2 V under the input by a servo on INP")
    lines += ["Vinn inn 0 dc 0.65", "Ibias vin ibias dc 1u", "Xamp vin 0 inp inn out ibias bgr_opamp",
              "Vgate target vin dc -1.2", "Bservo inp 0 V = v(inn) - (v(out) - v(target))", ""]

    lines.append("* EA in each mode at 1 mA, FB held at REF plus the output's distance from 1.8 V")
    for mode in decks.MODES:
        fast, fastb = ("vin", "0") if mode == "fast" else ("0", "vin")
        lines += [f"Iflat_{mode} vin iflat_{mode} dc 1u", f"Ibleed_{mode} vin ibleed_{mode} dc 1u",
                  f"Xea_{mode} vin 0 ref fb_{mode} iflat_{mode} {fast} {fastb} vin 0 pg_{mode} ea",
                  f"Xpass_{mode} vin vout_{mode} pg_{mode} pass",
                  f"Xdiv_{mode} vout_{mode} fbdiv_{mode} 0 ibleed_{mode} 0 tap_{mode} divider",
                  f"Iload_{mode} vout_{mode} 0 dc {decks.LOAD}",
                  f"Bservo_{mode} fb_{mode} 0 V = v(ref) + v(vout_{mode}) - 1.8"]
    lines += ["Vref ref 0 dc 0.6", ""]

    lines.append("* resistor strings of the core and the divider, 1 uA each")
    for name, lengths in STRINGS.items():
        lines.append(f"I{name} 0 {name}_0 dc 1u")
        for index, length in enumerate(lengths):
            bottom = "0" if index == len(lengths) - 1 else f"{name}_{index + 1}"
            lines.append(f"X{name}{index} {name}_{index} {bottom} 0 {decks.STRIP} l={length}")
    lines.append("")

    lines.append("* pnp, one unit and eight")
    lines += [f"Ie1 0 e1 dc {PNP_CURRENT}", f"XQ1 0 0 e1 {decks.PNP}", f"Ie8 0 e8 dc {PNP_CURRENT}"]
    lines += [f"XQ8{unit} 0 0 e8 {decks.PNP}" for unit in "abcdefgh"]
    lines.append("")

    lines.append("* core mirror legs into 0 V, the IFLAT leg made a diode that sets VG")
    lines += ["Xcore vin 0 vg la lb lr vg lbleed lbias vtap lr3b bgr_core", "Idiode vg 0 dc 1u"]
    lines += [f"V{leg} {leg} 0 dc 0" for leg in ("la", "lb", "lr", "lbleed", "lbias", "lr3b")]
    lines.append("")

    control = [".control", "set num_threads=1", "op",
               "let vos = v(inn) - v(inp)", "print vos"]
    for mode in decks.MODES:
        control += [f"let x_{mode} = v(fb_{mode}) - v(ref)", f"print x_{mode}"]
    for name in STRINGS:
        control += [f"let {name} = v({name}_0) / 1u", f"print {name}"]
    control += ["let veb1 = v(e1)", "print veb1", "let veb8 = v(e8)", "print veb8",
                "let mirror_b = i(vlb) / i(vla)", "print mirror_b",
                "let mirror_r = (i(vlr) + i(vlr3b)) / i(vla)", "print mirror_r",
                ".endc", ".end", ""]
    return "\n".join(lines + control)


NAMES = ["vos", "x_slow", "x_fast", *STRINGS, "veb1", "veb8", "mirror_b", "mirror_r"]


def main():
    directory = os.path.join(os.environ["SIGNOFF_DIR"], "mismatch")
    keep = sys.argv[1]
    os.makedirs(directory, exist_ok=True)
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    if "MC_MM_SWITCH=1" not in header.replace(" ", ""):
        raise SimulationError("the header has no mismatch; run with --samples")
    with open(os.path.join(directory, "header.spice"), "w") as handle:
        handle.write(header)
    with open(os.environ["SIGNOFF_NETLIST"]) as source, open(os.path.join(directory, "cells.spice"), "w") as target:
        target.write(source.read())
    figures = run(directory, "mismatch", deck(), NAMES)
    corner = os.environ["SIGNOFF_CORNER"]
    seed = os.environ["SIGNOFF_SEED"]
    os.makedirs(os.path.join(keep, corner), exist_ok=True)
    with open(os.path.join(keep, corner, f"sample_{seed}.json"), "w") as handle:
        json.dump(figures, handle, indent=1)
    for name in NAMES:
        print(f"{name} = {figures[name]:.10g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, KeyError, OSError, IndexError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        sys.exit(1)
