"""The model bench: block benches at the sign-off's corner, the model fitted from them, and the
transistor regulator at 1 mA from -40 to 85 C. Prints vout_err_mv, the worst difference."""
import json
import os
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from model import decks
from model import equations as eq
from model.spice import SimulationError, header_without_temperature, run

WORKERS = 1


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set; the sign-off runs this bench")
    return value


def prepare(directory):
    os.makedirs(directory, exist_ok=True)
    with open(os.path.join(directory, "header.spice"), "w") as handle:
        handle.write(header_without_temperature(environment("SIGNOFF_HEADER")))
    shutil.copyfile(environment("SIGNOFF_NETLIST"), os.path.join(directory, "cells.spice"))


def series(figures, prefix):
    return [figures[f"{prefix}_{k}"] for k in range(len(decks.TEMPERATURES))]


def fit_passives(figures):
    """Junctions, strips and core resistors at each temperature, and the strips' fits."""
    low, high = decks.PNP_CURRENTS
    points = []
    for k, temperature in enumerate(decks.TEMPERATURES):
        one = eq.fit_junction(figures[f"veb1_low_{k}"], figures[f"veb1_high_{k}"], low, high, temperature)
        eight = eq.fit_junction(figures[f"veb8_low_{k}"], figures[f"veb8_high_{k}"], low, high, temperature)
        strips = {name: figures[f"{name}_{k}"] for name in [*decks.STRIPS, "rtrim0"]}
        points.append({"one": one, "eight": eight, "resistors": eq.core_resistors(strips)})
    fits = {name: eq.fit_temperature(decks.TEMPERATURES, series(figures, name)) for name in decks.STRIPS}
    return points, fits


def keep(folder, points, vref, model, transistors):
    """The fitted parameters of this corner, for the yield record."""
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    os.makedirs(folder, exist_ok=True)
    record = {"corner": corner, "temperatures": decks.TEMPERATURES, "vref": vref, "model": model,
              "transistors": transistors, "points": points, "load": decks.LOAD}
    with open(os.path.join(folder, f"{corner}.json"), "w") as handle:
        json.dump(record, handle, indent=1, default=float)


def main():
    began = time.time()
    root = os.getcwd()
    directory = os.path.join(environment("SIGNOFF_DIR"), "model")
    prepare(directory)

    with ThreadPoolExecutor(WORKERS) as pool:
        passives = pool.submit(run, directory, "passives", decks.passives(), decks.passive_names())
        gain = pool.submit(run, directory, "offset_gain", decks.offset_gain(), decks.offset_gain_names())
        transistors = {mode: pool.submit(run, directory, f"regulator_{mode}", decks.regulator(mode, root),
                                         decks.regulator_names()) for mode in decks.MODES}

        points, fits = fit_passives(passives.result())
        for point, temperature in zip(points, decks.TEMPERATURES):
            point["core"] = eq.core(point["one"], point["eight"], point["resistors"], temperature)
        input_level = [point["core"]["va"] for point in points]
        bias = [point["core"]["leg"] for point in points]

        opamp = pool.submit(run, directory, "opamp", decks.opamp(input_level, bias), decks.opamp_names())
        amplifiers = {mode: pool.submit(run, directory, f"ea_{mode}", decks.error_amplifier(mode, bias),
                                        decks.error_amplifier_names()) for mode in decks.MODES}

        gain = gain.result()
        opamp = opamp.result()
        amplifiers = {mode: future.result() for mode, future in amplifiers.items()}
        transistors = {mode: series(future.result(), "vout") for mode, future in transistors.items()}

    # reference
    vref = []
    for k, point in enumerate(points):
        point["gain"] = (gain[f"vref_up_{k}"] - gain[f"vref_down_{k}"]) / 2e-3
        point["vos"] = opamp[f"vos_{k}"]
        point["mirror"] = eq.mirror_conductance(gain[f"mirror_low_{k}"], gain[f"mirror_high_{k}"],
                                                *decks.MIRROR_DRAINS)
        vref.append(eq.reference(point["core"], point["resistors"], point["gain"], point["vos"],
                                 point["mirror"]))

    # output
    model = {}
    for mode in decks.MODES:
        figures = amplifiers[mode]
        model[mode] = []
        for k, point in enumerate(points):
            point[mode] = eq.error_amplifier(figures[f"x_none_{k}"], figures[f"x_load_{k}"],
                                             figures[f"pg_none_{k}"], figures[f"pg_load_{k}"],
                                             figures[f"pg_high_{k}"], decks.LOAD, decks.GDS_STEP)
            model[mode].append(eq.output(vref[k], point[mode], point["resistors"]["ratio"], decks.LOAD))

    # table
    print(f"{'temp':>7} {'mode':>5} {'IQ uA':>7} {'VREF':>9} {'k':>6} {'Vos mV':>7} {'VosEA mV':>9}"
          f" {'model V':>9} {'transistors V':>13} {'diff mV':>8}")
    for mode in decks.MODES:
        for k, point in enumerate(points):
            difference = 1e3 * (model[mode][k] - transistors[mode][k])
            print(f"{decks.TEMPERATURES[k]:7.2f} {mode:>5} {1e6 * point['core']['iq']:7.4f} {vref[k]:9.6f}"
                  f" {point['gain']:6.3f} {1e3 * point['vos']:7.4f} {1e3 * point[mode]['offset']:9.4f}"
                  f" {model[mode][k]:9.6f} {transistors[mode][k]:13.6f} {difference:8.3f}")

    # figures
    worst, where = eq.worst_difference(model["slow"] + model["fast"],
                                       transistors["slow"] + transistors["fast"])
    count = len(decks.TEMPERATURES)
    middle = points[decks.MIDDLE]
    ratio = middle["resistors"]["ratio"]
    print(f"worst at {decks.TEMPERATURES[where % count]} C, {decks.MODES[where // count]} mode")
    print(f"vref_drift_mv = {1e3 * (max(vref) - min(vref)):.4f}")
    print(f"opamp_vos_mv = {1e3 * middle['vos']:.4f}")
    print(f"offset_gain = {middle['gain']:.4f}")
    print(f"mirror_conductance_pct_per_v = {100 * points[0]['mirror']:.4f}")
    print(f"r114_tc1_ppm = {1e6 * fits['r114'][1]:.2f}")
    print(f"trim_switch_ohm = {middle['resistors']['switch']:.2f}")
    line_vos = (opamp["vos_line"] - opamp[f"vos_{decks.MIDDLE}"]) / decks.LINE_STEP
    for mode in decks.MODES:
        amplifier = middle[mode]
        figures = amplifiers[mode]
        line_ea = (figures["x_line"] - figures[f"x_load_{decks.MIDDLE}"]) / decks.LINE_STEP
        line = (1 + ratio) * (middle["gain"] * line_vos + line_ea)
        load_regulation = (1 + ratio) / (amplifier["gain"] * amplifier["gm"])
        print(f"ea_vos_{mode}_mv = {1e3 * amplifier['offset']:.4f}")
        print(f"ea_gain_{mode}_db = {20 * np.log10(amplifier['gain']):.2f}")
        print(f"pass_gm_{mode}_ms = {1e3 * amplifier['gm']:.4f}")
        print(f"pass_gds_{mode}_us = {1e6 * amplifier['gds']:.4f}")
        print(f"line_{mode}_mv_per_v = {1e3 * line:.4f}")
        print(f"load_{mode}_mv_per_ma = {load_regulation:.5f}")
    if len(sys.argv) > 1:
        keep(sys.argv[1], points, vref, model, transistors)
    print(f"model_seconds = {time.time() - began:.1f}")
    print(f"vout_err_mv = {1e3 * worst:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
