"""Decks of the model bench: the block benches that give the model its parameters, and the
transistor regulator that the model is compared with. Every deck includes header.spice (the
sign-off's header less its temperature) and cells.spice (the sign-off's netlist of the cells)."""

TEMPERATURES = [-40.0, -8.75, 22.5, 53.75, 85.0]
MIDDLE = 2
PNP_CURRENTS = (0.3e-6, 0.7e-6)
STRIPS = {"r114": 114, "r118": 118, "r26p5": 26.5, "r5": 5, "r200": 200, "r190p4": 190.4, "r9p6": 9.6}
LOAD = 1e-3
MODES = ("slow", "fast")
LINE_STEP = 0.2
MIRROR_DRAINS = (0.5, 0.8)
GDS_STEP = 0.02

# The regulator, the one line that follows its top-level ports
REGULATOR = "Xdut vin 0 vout vdig en mode 0 0 0 vdig pgood ldo"

PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
STRIP = "sky130_fd_pr__res_high_po_0p69"


def start(title, root=None):
    lines = [title, ".include header.spice", ".include cells.spice"]
    if root:
        lines += [f".include {root}/spice/bgr.spice", f".include {root}/spice/ldo.spice"]
    return lines + [""]


def finish(control):
    return "\n".join([".control", "set num_threads=1"] + control + [".endc", ".end", ""])


def printed(name, expression):
    return [f"let {name} = {expression}", f"print {name}"]


def count_names(prefix):
    return [f"{prefix}_{k}" for k in range(len(TEMPERATURES))]


# passives

def passives():
    """pnp at two currents (one unit and eight), resistor strips and the trim cell at code 0,
    swept over temperature."""
    deck = start("model passives: pnp at two currents, resistor strips, trim switches")
    deck.append("Vdig vdig 0 dc {vdig}")

    deck.append("* one unit and eight, at each current")
    for level, current in zip(("low", "high"), PNP_CURRENTS):
        deck.append(f"Ie1{level} 0 e1{level} dc {current}")
        deck.append(f"XQ1{level} 0 0 e1{level} {PNP}")
        deck.append(f"Ie8{level} 0 e8{level} dc {current}")
        deck += [f"XQ8{level}{unit} 0 0 e8{level} {PNP}" for unit in "abcdefgh"]

    deck.append("* strips of each drawn length")
    for name, length in STRIPS.items():
        deck.append(f"I{name} 0 {name} dc 1u")
        deck.append(f"X{name} {name} 0 0 {STRIP} l={length}")

    deck.append("* trim cell at code 0, every switch closed, at the core's current")
    deck.append("Itrim 0 trim0 dc 1u")
    deck.append("Xtrim trim0 0 vdig 0 0 0 0 r3_trim")

    low, high = TEMPERATURES[0], TEMPERATURES[-1]
    control = [f"dc temp {low} {high} {(high - low) / (len(TEMPERATURES) - 1)}"]
    for k in range(len(TEMPERATURES)):
        for level in ("low", "high"):
            control += printed(f"veb1_{level}_{k}", f"v(e1{level})[{k}]")
            control += printed(f"veb8_{level}_{k}", f"v(e8{level})[{k}]")
        for name in STRIPS:
            control += printed(f"{name}_{k}", f"v({name})[{k}] / 1u")
        control += printed(f"rtrim0_{k}", f"v(trim0)[{k}] / 1u")
    return "\n".join(deck) + "\n" + finish(control)


def passive_names():
    names = []
    for prefix in ["veb1_low", "veb8_low", "veb1_high", "veb8_high", *STRIPS, "rtrim0"]:
        names += count_names(prefix)
    return names


# offset gain of the bandgap

def offset_gain():
    """The bandgap with a source in series with the op-amp's INP, at +1 and -1 mV. Two bias legs
    of the mirror are held at two drain voltages, which gives the mirror's output conductance."""
    deck = start("model offset gain: VREF against a source in series with the op-amp input")
    deck += ["Vin vin 0 dc {vdd}", "Vdig vdig 0 dc {vdig}",
             f"Vflat iflat 0 dc {MIRROR_DRAINS[0]}", f"Vbleed ibleed 0 dc {MIRROR_DRAINS[1]}",
             "Xcore vin 0 vg va vb vref iflat ibleed ibias vtap r3b bgr_core",
             "Xstartup vin 0 vg va vtap vref ibias done bgr_startup",
             "Xtrim r3b 0 vdig 0 0 0 vdig r3_trim",
             "Vshift inp vb dc 0",
             "Xopamp vin 0 inp va vg ibias bgr_opamp"]
    control = []
    for k, temperature in enumerate(TEMPERATURES):
        control.append(f"option temp={temperature}")
        for sign, value in (("up", 1e-3), ("down", -1e-3)):
            control += [f"alter vshift dc = {value}", "op"]
            control += printed(f"vref_{sign}_{k}", "v(vref)")
        control += printed(f"mirror_low_{k}", "abs(i(vflat))")
        control += printed(f"mirror_high_{k}", "abs(i(vbleed))")
    return "\n".join(deck) + "\n" + finish(control)


def offset_gain_names():
    return count_names("vref_up") + count_names("vref_down") + count_names("mirror_low") \
        + count_names("mirror_high")


# bandgap op-amp

def opamp(input_level, bias):
    """The op-amp at the core's input level and bias at each temperature, its output held near
    the mirror gates by a servo on INP; then at the middle temperature with the input raised."""
    deck = start("model op-amp: systematic offset at the core's operating point")
    deck += ["Vin vin 0 dc {vdd}", "Vinn inn 0 dc 0.6", "Ibias vin ibias dc 1u",
             "Xamp vin 0 inp inn out ibias bgr_opamp",
             "* INP moves against OUT, so OUT settles 1.2 V under the input like the mirror gates",
             "Vgate target vin dc -1.2",
             "Bservo inp 0 V = v(inn) - (v(out) - v(target))"]
    control = []
    for k, temperature in enumerate(TEMPERATURES):
        control += [f"option temp={temperature}", f"alter vinn dc = {input_level[k]:.10g}",
                    f"alter ibias dc = {bias[k]:.10g}", "op"]
        control += printed(f"vos_{k}", "v(inn) - v(inp)")
    k = MIDDLE
    control += [f"option temp={TEMPERATURES[k]}", f"alter vinn dc = {input_level[k]:.10g}",
                f"alter ibias dc = {bias[k]:.10g}", "let raised = v(vin) + " + str(LINE_STEP),
                "alter vin dc = $&raised", "op"]
    control += printed("vos_line", "v(inn) - v(inp)")
    return "\n".join(deck) + "\n" + finish(control)


def opamp_names():
    return count_names("vos") + ["vos_line"]


# error amplifier with its pass device, loaded by the divider

def error_amplifier(mode, bias):
    """The EA cell (with the pass device) driving the divider cell and a load, FB held by a servo
    at REF plus the output's distance from 1.8 V. At each temperature: no load, 1 mA, 1 mA with
    the output 20 mV higher, and at the middle temperature 1 mA with the input raised."""
    fast = mode == "fast"
    deck = start(f"model error amplifier, {mode} mode: offset, gain and pass device")
    deck += ["Vin vin 0 dc {vdd}",
             f"Vfast fast 0 dc {'{vdd}' if fast else 0}",
             f"Vfastb fastb 0 dc {0 if fast else '{vdd}'}",
             "Iflat vin iflat dc 1u", "Ibleed vin ibleed dc 1u",
             "Vref ref 0 dc 0.6",
             "Xea vin 0 ref fb iflat fast fastb vin 0 pg ea", "Xpass vin vout pg pass",
             "Xdiv vout fbdiv 0 ibleed 0 tap divider",
             "Iload vout 0 dc 0",
             "Vtarget target 0 dc 1.8",
             "Bservo fb 0 V = v(ref) + v(vout) - v(target)"]
    control = []

    def point(name):
        return ["op"] + printed(f"x_{name}", "v(fb) - v(ref)") + printed(f"pg_{name}", "v(pg)")

    for k, temperature in enumerate(TEMPERATURES):
        control += [f"option temp={temperature}", f"alter iflat dc = {bias[k]:.10g}",
                    f"alter ibleed dc = {bias[k]:.10g}", "alter vtarget dc = 1.8",
                    "alter iload dc = 0"]
        control += point(f"none_{k}")
        control += [f"alter iload dc = {LOAD}"]
        control += point(f"load_{k}")
        control += [f"alter vtarget dc = {1.8 + GDS_STEP}"]
        control += point(f"high_{k}")
    k = MIDDLE
    control += [f"option temp={TEMPERATURES[k]}", f"alter iflat dc = {bias[k]:.10g}",
                f"alter ibleed dc = {bias[k]:.10g}", "alter vtarget dc = 1.8",
                f"alter iload dc = {LOAD}", "let raised = v(vin) + " + str(LINE_STEP),
                "alter vin dc = $&raised"]
    control += point("line")
    return "\n".join(deck) + "\n" + finish(control)


def error_amplifier_names():
    names = []
    for quantity in ("x", "pg"):
        for case in ("none", "load", "high"):
            names += count_names(f"{quantity}_{case}")
        names.append(f"{quantity}_line")
    return names


# the transistor regulator

def regulator(mode, root):
    """The whole regulator at 1 mA at each temperature, at the corner's process and input."""
    deck = start(f"model against the transistors: the regulator at 1 mA, {mode} mode", root)
    deck += ["Vin vin_src 0 dc {vdd}", "Rin vin_src vin 50m", "Vdig vdig 0 dc {vdig}", "Ren vdig en 1k",
             "Cpgood pgood 0 20f",
             f"Vmode mode_src 0 dc {'{vdig}' if mode == 'fast' else 0}", "Rmode mode_src mode 1k",
             "* the load falls to zero below 0.3 V, so the output is never pulled negative",
             f"Bload vout 0 I = {LOAD} * min(1, max(v(vout), 0) / 0.3)",
             REGULATOR]
    control = []
    for k, temperature in enumerate(TEMPERATURES):
        control += [f"option temp={temperature}", "op"]
        control += printed(f"vout_{k}", "v(vout)")
    return "\n".join(deck) + "\n" + finish(control)


def regulator_names():
    return count_names("vout")
