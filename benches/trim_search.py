#!/usr/bin/env python3
"""Trim search: the R3 code that brings VOUT nearest 1.8 V, for one corner and sample.

Run by the sign-off as a command bench, as a tester would trim: it reads VOUT at code 8 (slow
mode at 1 mA), steps to the code that the nominal step predicts, and walks from there until
both neighbours of the best code are read. It prints the error before and after the trim.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

TARGET_V = 1.8
CODES = 16
UNTRIMMED_CODE = 8
NOMINAL_STEP_PCT = 0.5

DECK = """jinsupply trim search
.include {header}
.include {netlist}
.include {root}/spice/bgr.spice
.include {root}/spice/ldo.spice
.param code={untrimmed}

Vin vin_src 0 dc {{vdd}}
Rin vin_src vin 50m
Vdig vdig 0 dc {{vdig}}
Ren vdig en 1k

* the trim word from VDIG levels
Vbit0 bit0_src 0 dc {{vdig * (code - 2 * floor(code / 2))}}
Vbit1 bit1_src 0 dc {{vdig * (floor(code / 2) - 2 * floor(code / 4))}}
Vbit2 bit2_src 0 dc {{vdig * (floor(code / 4) - 2 * floor(code / 8))}}
Vbit3 bit3_src 0 dc {{vdig * floor(code / 8)}}
Rbit0 bit0_src trim0 1k
Rbit1 bit1_src trim1 1k
Rbit2 bit2_src trim2 1k
Rbit3 bit3_src trim3 1k

{instance}
Cpgood pgood 0 20f
Rload vout 0 1.8k

.control
set num_threads=1
save v(vout)
foreach k {codes}
  alterparam code = $k
  reset
  op
  echo "vout_code $k = $&v(vout)"
end
.endc
.end
"""

# the regulator enabled, in slow mode, with its trim pins
INSTANCE = "Xdut vin 0 vout vdig en 0 trim0 trim1 trim2 trim3 pgood ldo"

LINE = re.compile(r"^vout_code (\d+) = (\S+)\s*$")


def parse_outputs(text, codes):
    """VOUT at each of the codes asked for, from the simulator's log; each exactly once."""
    vout = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        code = int(match.group(1))
        if code in vout:
            raise ValueError(f"code {code} printed twice")
        vout[code] = float(match.group(2))
    missing = [code for code in codes if code not in vout]
    if missing:
        raise ValueError(f"no output for codes {missing}")
    extra = sorted(set(vout) - set(codes))
    if extra:
        raise ValueError(f"output for codes {extra} that were not asked for")
    return vout


def nearest_code(vout, target=TARGET_V):
    """Code whose output is nearest the target, and its error in % of the target.

    vout maps codes to outputs, or is a list indexed by code.
    """
    if not vout:
        raise ValueError("no outputs")
    if not isinstance(vout, dict):
        vout = dict(enumerate(vout))
    code = min(sorted(vout), key=lambda c: abs(vout[c] - target))
    return code, 100 * (vout[code] - target) / target


def predicted_code(vout_untrimmed, target=TARGET_V):
    """The code that the nominal step predicts from the untrimmed output."""
    error_pct = 100 * (vout_untrimmed - target) / target
    code = UNTRIMMED_CODE - round(error_pct / NOMINAL_STEP_PCT)
    return min(CODES - 1, max(0, code))


def unread_neighbours(vout):
    """Neighbours of the best code read so far that are still to be read."""
    code, _ = nearest_code(vout)
    return [c for c in (code - 1, code + 1) if 0 <= c < CODES and c not in vout]


def simulate(work, codes, step):
    """VOUT at the given codes, in one simulator run."""
    deck = work / f"trim_search_{step}.sp"
    deck.write_text(DECK.format(header=os.environ["SIGNOFF_HEADER"],
                                netlist=os.environ["SIGNOFF_NETLIST"], root=Path.cwd(),
                                untrimmed=UNTRIMMED_CODE, codes=" ".join(map(str, codes)),
                                instance=INSTANCE))
    log = work / f"trim_search_{step}.log"
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, capture_output=True, text=True)
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        sys.exit(f"trim_search: ngspice exited with {run.returncode}, see {log}")
    return parse_outputs(run.stdout, codes)


def main():
    work = Path(os.environ["SIGNOFF_DIR"])

    # the untrimmed code, then the predicted code with its neighbours, then outward until the
    # best code read has both neighbours read
    vout = simulate(work, [UNTRIMMED_CODE], 0)
    guess = predicted_code(vout[UNTRIMMED_CODE])
    step = 1
    todo = [c for c in (guess - 1, guess, guess + 1) if 0 <= c < CODES and c not in vout]
    while todo:
        vout.update(simulate(work, todo, step))
        todo = unread_neighbours(vout)
        step += 1
        if step > CODES:
            sys.exit("trim_search: the search did not settle")

    code, trimmed = nearest_code(vout)
    untrimmed = 100 * (vout[UNTRIMMED_CODE] - TARGET_V) / TARGET_V
    print(f"untrimmed_err_pct = {untrimmed:.4f}")
    print(f"trim_code = {code}")
    print(f"trimmed_err_pct = {abs(trimmed):.4f}")
    print(f"codes_read = {len(vout)}")


if __name__ == "__main__":
    main()
