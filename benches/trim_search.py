#!/usr/bin/env python3
"""Trim search: the R3 code that brings VOUT nearest 1.8 V, for one corner and sample.

Run by the sign-off as a command bench. It simulates the regulator at each of the 16 codes
(slow mode at 1 mA), picks the nearest code and prints the error before and after the trim.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

TARGET_V = 1.8
CODES = 16
UNTRIMMED_CODE = 8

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
let k = 0
while k < {codes}
  alterparam code = $&k
  reset
  op
  echo "vout_code $&k = $&v(vout)"
  let k = k + 1
end
.endc
.end
"""

# the regulator enabled, in slow mode, with its trim pins
INSTANCE = "Xdut vin 0 vout vdig en 0 trim0 trim1 trim2 trim3 pgood ldo"

LINE = re.compile(r"^vout_code (\d+) = (\S+)\s*$")


def parse_outputs(text, codes=CODES):
    """VOUT at each code from the simulator's log; every code must be there exactly once."""
    vout = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        code = int(match.group(1))
        if code in vout:
            raise ValueError(f"code {code} printed twice")
        vout[code] = float(match.group(2))
    missing = [code for code in range(codes) if code not in vout]
    if missing:
        raise ValueError(f"no output for codes {missing}")
    return [vout[code] for code in range(codes)]


def nearest_code(vout, target=TARGET_V):
    """Code whose output is nearest the target, and its error in % of the target."""
    if not vout:
        raise ValueError("no outputs")
    errors = [abs(v - target) for v in vout]
    code = min(range(len(vout)), key=errors.__getitem__)
    return code, 100 * (vout[code] - target) / target


def main():
    root = Path.cwd()
    work = Path(os.environ["SIGNOFF_DIR"])
    deck = work / "trim_search.sp"
    deck.write_text(DECK.format(header=os.environ["SIGNOFF_HEADER"],
                                netlist=os.environ["SIGNOFF_NETLIST"], root=root,
                                untrimmed=UNTRIMMED_CODE, codes=CODES, instance=INSTANCE))
    log = work / "trim_search.log"
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, capture_output=True, text=True)
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        sys.exit(f"trim_search: ngspice exited with {run.returncode}, see {log}")

    vout = parse_outputs(run.stdout)
    code, trimmed = nearest_code(vout)
    untrimmed = 100 * (vout[UNTRIMMED_CODE] - TARGET_V) / TARGET_V
    print(f"untrimmed_err_pct = {untrimmed:.4f}")
    print(f"trim_code = {code}")
    print(f"trimmed_err_pct = {abs(trimmed):.4f}")


if __name__ == "__main__":
    main()
