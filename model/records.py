"""make records: the mismatch yield of the model and the integrated output noise, each kept
under records/ with the commands that made it and the commit they ran on."""
import glob
import json
import os
import subprocess
import sys

import numpy as np

from model import equations as eq

CONFIG = "model/records.toml"
CORNERS = ("tt", "slow", "fast")
SAMPLES = 30
DRAWS = 100_000
SEED = 1
WINDOW = (1.71, 1.89)
KEEP = "build/records"
JOBS = 2


def commit():
    described = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True)
    return described.stdout.strip() or "unknown"


def simulate(arguments, log):
    command = ["signoff", "sim", CONFIG, *arguments, "-j", str(JOBS)]
    log.append("# command: " + " ".join(command))
    result = subprocess.run(command, capture_output=True, text=True)
    log += [line for line in (result.stdout + result.stderr).splitlines() if line.strip()]
    log.append(f"# exit status: {result.returncode}")
    return result.returncode == 0


# spreads of the blocks

def spreads(samples):
    """Sigmas of the mismatch samples: offsets and VEB in volts, the rest relative."""
    if len(samples) < 2:
        raise ValueError("a spread needs two or more samples")
    table = {name: np.array([sample[name] for sample in samples]) for name in samples[0]}
    sigma = {}
    for name in ("vos", "x_slow", "x_fast", "veb1", "veb8"):
        sigma[name] = float(np.std(table[name], ddof=1))
    for name in ("r1a", "r1b", "rptat", "r3", "trim8", "top", "bottom", "mirror_b", "mirror_r"):
        sigma[name] = float(np.std(table[name] / np.mean(table[name]), ddof=1))
    return sigma


# the model drawn

def reference_drawn(point, temperature, draw):
    """VREF of each draw: the core with its resistor, pnp and mirror spreads and the offsets."""
    n1, is1 = point["one"]
    n8, is8 = point["eight"]
    resistors = point["resistors"]
    vt = eq.thermal_voltage(temperature)
    r1a = resistors["r1"] * (1 + draw["r1a"])
    r1b = resistors["r1"] * (1 + draw["r1b"])
    rptat = resistors["rptat"] * (1 + draw["rptat"])

    def balance(current):
        vb = n8 * vt * np.log(current / is8) + draw["veb8"] + current * rptat
        iq1 = is1 * np.exp((vb - draw["veb1"]) / (n1 * vt))
        leg = vb / r1a + iq1
        return (1 + draw["mirror_b"]) * leg - vb / r1b - current, vb, leg

    # bisection, since the core's zero-current state lies below the bracket
    nominal = point["core"]["iq"]
    low = np.full_like(draw["r1a"], 0.2 * nominal)
    high = np.full_like(draw["r1a"], 3.0 * nominal)
    if np.any(balance(low)[0] >= 0) or np.any(balance(high)[0] <= 0):
        raise ValueError("a draw's pnp current lies outside 0.2 to 3 times its nominal value")
    for _ in range(60):
        middle = 0.5 * (low + high)
        below = balance(middle)[0] < 0
        low = np.where(below, middle, low)
        high = np.where(below, high, middle)
    _, va, leg = balance(0.5 * (low + high))

    string = resistors["r3"] * (1 + draw["r3"]) + resistors["rtrim"] * (1 + draw["trim8"])
    ideal = (1 + draw["mirror_r"]) * leg * string
    conductance = point["mirror"]
    vref = ideal * (1 + conductance * va) / (1 + conductance * ideal)
    return vref + point["gain"] * (point["vos"] + draw["vos"])


def output_drawn(record, sigma, draws, seed=SEED):
    """VOUT of every draw at each temperature and mode, as an array [mode, temperature, draw]."""
    generator = np.random.default_rng(seed)
    names = ("r1a", "r1b", "rptat", "r3", "trim8", "top", "bottom", "mirror_b", "mirror_r",
             "veb1", "veb8", "vos", "ea")
    normal = {name: generator.standard_normal(draws) for name in names}
    draw = {name: sigma[name] * normal[name] for name in names if name != "ea"}
    outputs = []
    for mode in ("slow", "fast"):
        rows = []
        for point, temperature in zip(record["points"], record["temperatures"]):
            amplifier = point[mode]
            ratio = point["resistors"]["ratio"] * (1 + draw["top"] - draw["bottom"])
            load_error = record["load"] / (amplifier["gain"] * amplifier["gm"])
            offset = amplifier["offset"] - load_error + sigma[f"x_{mode}"] * normal["ea"]
            rows.append((1 + ratio) * (reference_drawn(point, temperature, draw) + offset))
        outputs.append(rows)
    return np.array(outputs)


def nominal_check(record, sigma):
    """With every spread at zero the draws must give the model bench's own output."""
    still = {name: 0.0 for name in sigma}
    drawn = output_drawn(record, still, 1)[:, :, 0]
    expected = np.array([record["model"]["slow"], record["model"]["fast"]])
    error = float(np.max(np.abs(drawn - expected)))
    if error > 1e-6:
        raise ValueError(f"the drawn model misses the bench's own output by {1e3 * error:.4f} mV")


def share_within(outputs, window=WINDOW):
    """Share of draws whose output stays in the window at every temperature and mode."""
    inside = np.all((outputs >= window[0]) & (outputs <= window[1]), axis=(0, 1))
    return float(np.mean(inside))


# the records

def yield_record(log):
    rows = []
    for corner in CORNERS:
        ok = simulate(["model", "--corner", corner, "--samples", "0"], log)
        ok = simulate(["mismatch", "--corner", corner, "--samples", str(SAMPLES)], log) and ok
        if not ok:
            rows.append(f"| {corner} | failed, see the log below | | | | |")
            continue
        with open(os.path.join(KEEP, "model", f"{corner}.json")) as handle:
            record = json.load(handle)
        samples = []
        for path in sorted(glob.glob(os.path.join(KEEP, "mismatch", corner, "sample_*.json"))):
            with open(path) as handle:
                samples.append(json.load(handle))
        sigma = spreads(samples)
        nominal_check(record, sigma)
        outputs = output_drawn(record, sigma, DRAWS)
        spread = outputs.std(axis=2)
        low = float(outputs.min())
        high = float(outputs.max())
        rows.append(f"| {corner} | {len(samples)} | {1e3 * float(spread.max()):.2f} | {low:.4f} | {high:.4f} |"
                    f" {100 * share_within(outputs):.3f} |")
        log.append(f"# {corner} sigmas: " + ", ".join(f"{name} {value:.4g}" for name, value in sigma.items()))
    return rows


def noise_record(log):
    rows = []
    for corner in CORNERS:
        if not simulate(["noise", "--corner", corner, "--samples", "0"], log):
            rows.append(f"| {corner} | failed, see the log below | | | | |")
            continue
        with open(os.path.join(KEEP, "noise", f"{corner}.json")) as handle:
            record = json.load(handle)
        for case in record["cases"]:
            rows.append(f"| {corner} | {case['mode']} | {1e3 * case['load']:g} | {case['rms_uv']:.1f} |"
                        f" {case['ngspice_uv']:.1f} | {case['at_100k_nv']:.1f} |")
    return rows


def write(path, title, text, head, rows, log):
    with open(path, "w") as handle:
        handle.write(f"# {title}\n\n{text}\n\n")
        handle.write(f"Made by `make records` (`python3 -m model.records`) at commit {commit()}.\n\n")
        handle.write(head + "\n" + "\n".join(rows) + "\n\n```\n" + "\n".join(log) + "\n```\n")


def main():
    os.makedirs("records", exist_ok=True)
    subprocess.run(["rm", "-rf", KEEP], check=True)
    failed = False

    log = []
    try:
        rows = yield_record(log)
    except (ValueError, OSError, KeyError) as error:
        rows, failed = [f"| failed: {error} | | | | | |"], True
    failed = failed or any("failed" in row for row in rows)
    write("records/model-yield.md", "Mismatch yield of the model",
          f"The model of each corner, fitted by its bench, is drawn {DRAWS:,} times (seed {SEED}) with the "
          f"sigmas of {SAMPLES} fixed-seed mismatch samples of its blocks (op-amp and EA offset, core and "
          f"divider resistor strings, the pnp pair and the core's mirror legs). A draw counts when its "
          f"output at 1 mA stays within {WINDOW[0]} to {WINDOW[1]} V at every one of the five temperatures "
          f"from -40 to 85 C and in both modes, at the corner's input.",
          "| corner | samples | largest sigma of VOUT (mV) | lowest VOUT (V) | highest VOUT (V) | share within (%) |\n"
          "|---|---|---|---|---|---|", rows, log)

    log = []
    try:
        rows = noise_record(log)
    except (ValueError, OSError, KeyError) as error:
        rows, failed = [f"| failed: {error} | | | | | |"], True
    failed = failed or any("failed" in row for row in rows)
    write("records/model-noise.md", "Integrated output noise",
          "Output noise of the whole regulator from `.noise`, integrated from 10 Hz to 1 MHz (20 points a "
          "decade), in each mode at its two loads. The rms is integrated by the model's own code and by "
          "ngspice (onoise_total).",
          "| corner | mode | load (mA) | rms (uV) | ngspice rms (uV) | density at 100 kHz (nV/rtHz) |\n"
          "|---|---|---|---|---|---|", rows, log)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
