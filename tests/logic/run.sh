#!/usr/bin/env bash
# logic bench: ldo_ctrl's self-checking testbench and its reset test, in Icarus
set -euo pipefail
cd "$(dirname "$0")/../.."

work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"

# run NAME FILES...: compile with the RTL and simulate, failing on any error
run() {
  local name=$1
  shift
  iverilog -g2012 -Wall -o "$work/$name.vvp" rtl/ldo_ctrl.sv "$@" 2>"$work/$name.compile.log" || {
    cat "$work/$name.compile.log" >&2
    echo "logic: $name does not compile" >&2
    exit 1
  }
  vvp -n "$work/$name.vvp" >"$work/$name.log" 2>&1 || {
    tail -n 20 "$work/$name.log" >&2
    echo "logic: $name simulation failed" >&2
    exit 1
  }
}

# figure NAME LOG END_LINE: the one value printed under NAME, in a run that reached its end
figure() {
  local name=$1 log=$2 end_line=$3 lines
  grep -qx "$end_line" "$log" || { echo "logic: $log stops before '$end_line'" >&2; exit 1; }
  lines=$(grep -E "^$name = [0-9]+$" "$log" || true)
  [ "$(printf '%s\n' "$lines" | grep -c .)" -eq 1 ] || { echo "logic: no single '$name' line in $log" >&2; exit 1; }
  echo "$lines"
}

run testbench tests/logic/regulator_model.sv tests/logic/ldo_ctrl_tb.sv
run reset tests/logic/ldo_ctrl_reset_tb.sv

grep '^FAIL' "$work/testbench.log" || true
grep '^unknown before reset' "$work/reset.log"
figure failures "$work/testbench.log" "testbench finished"
figure unknown_outputs "$work/reset.log" "reset test finished"
