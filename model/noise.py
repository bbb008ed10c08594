"""Output noise of the regulator from .noise, 10 Hz to 1 MHz, each mode at its two loads,
integrated here and by ngspice. Run by the sign-off at one corner; the spectra go to a folder."""
import json
import os
import sys

import numpy as np

from model import decks
from model.spice import SimulationError, header_without_temperature, run

CASES = (("slow", 0.0), ("slow", 1e-3), ("fast", 1e-3), ("fast", 10e-3))
BAND = (10.0, 1e6)
POINTS_PER_DECADE = 20


def integrated(frequencies, density):
    """RMS of a noise density (V/rtHz) over its frequencies, by the trapezoid rule on power."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequencies.size < 2 or frequencies.shape != density.shape:
        raise ValueError("a spectrum needs two or more points, one density a frequency")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0)):
        raise ValueError("a noise density is negative or not a number")
    if np.any(np.diff(frequencies) <= 0):
        raise ValueError("frequencies must rise")
    power = density ** 2
    return float(np.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(frequencies))))


def read_spectrum(path):
    """wrdata's two columns, frequency and density."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from error
    if table.shape[1] < 2 or table.shape[0] < 2:
        raise ValueError(f"{path}: not a spectrum")
    return table[:, 0], table[:, 1]


def deck(root):
    lines = [f"model noise: output noise of the regulator, {BAND[0]:g} Hz to {BAND[1]:g} Hz",
             ".include header.spice", ".include cells.spice",
             f".include {root}/spice/bgr.spice", f".include {root}/spice/ldo.spice", "",
             "Vin vin_src 0 dc {vdd} ac 1", "Rin vin_src vin 50m", "Vdig vdig 0 dc {vdig}",
             "Ren vdig en 1k", "Cpgood pgood 0 20f",
             "Vmode mode_src 0 dc 0", "Rmode mode_src mode 1k",
             "* a noiseless load sink",
             "Vprog prog 0 dc 0",
             "Bload vout 0 I = v(prog) * min(1, max(v(vout), 0) / 0.3)",
             decks.REGULATOR, ""]
    control = [".control", "set num_threads=1", "option temp={temperature}"]
    for index, (mode, load) in enumerate(CASES):
        control += [f"alter vmode dc = {'$&vdig_level' if mode == 'fast' else 0}",
                    f"alter vprog dc = {load}",
                    f"noise v(vout) vin dec {POINTS_PER_DECADE} {BAND[0]} {BAND[1]}",
                    f"wrdata spectrum_{index}.txt noise1.onoise_spectrum",
                    f"let total_{index} = noise2.onoise_total", f"print total_{index}",
                    "destroy all"]
    control += [".endc", ".end", ""]
    return "\n".join(lines + control)


def main():
    keep = sys.argv[1]
    corner = os.environ["SIGNOFF_CORNER"]
    directory = os.path.join(os.environ["SIGNOFF_DIR"], "noise")
    os.makedirs(directory, exist_ok=True)
    with open(os.path.join(directory, "header.spice"), "w") as handle:
        handle.write(header_without_temperature(os.environ["SIGNOFF_HEADER"]))
    with open(os.environ["SIGNOFF_NETLIST"]) as source, open(os.path.join(directory, "cells.spice"), "w") as target:
        target.write(source.read())
    text = deck(os.getcwd()).replace("{temperature}", os.environ["SIGNOFF_TEMP"])
    text = text.replace("$&vdig_level", os.environ["SIGNOFF_VDIG"])
    figures = run(directory, "noise", text, [f"total_{index}" for index in range(len(CASES))])

    results = []
    for index, (mode, load) in enumerate(CASES):
        frequencies, density = read_spectrum(os.path.join(directory, f"spectrum_{index}.txt"))
        ours = integrated(frequencies, density)
        results.append({"mode": mode, "load": load, "rms_uv": 1e6 * ours,
                        "ngspice_uv": 1e6 * figures[f"total_{index}"],
                        "at_100k_nv": 1e9 * float(np.interp(1e5, frequencies, density))})
        print(f"noise_{mode}_{1e3 * load:g}ma_uv = {1e6 * ours:.4f}")
    os.makedirs(keep, exist_ok=True)
    with open(os.path.join(keep, f"{corner}.json"), "w") as handle:
        json.dump({"corner": corner, "band_hz": BAND, "cases": results}, handle, indent=1)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, KeyError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
