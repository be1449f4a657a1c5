#!/bin/bash
# correct in Icarus: the self-checking bench around the converter model, and the reset test
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"

# one figure line, exactly once, from a run that finished
figure() {
  local name=$1 log=$2 lines
  lines=$(grep -c "^$name = [0-9][0-9]*$" "$log" || true)
  if [ "$lines" != 1 ]; then
    echo "$name: $lines lines in $log"
    exit 1
  fi
  grep "^$name = " "$log"
}

iverilog -g2012 -Wall -I "$root/model" -o "$work/logic_tb.vvp" "$root/benches/logic_tb.sv" "$root"/model/*.sv \
  "$root/rtl/correct.sv"
vvp -n "$work/logic_tb.vvp" > "$work/logic_tb.log" 2>&1 || { cat "$work/logic_tb.log"; exit 1; }
awk '!/^[a-z_]* = [0-9]/ && shown++ < 30' "$work/logic_tb.log"
figure failures "$work/logic_tb.log"
figure codes_checked "$work/logic_tb.log"

iverilog -g2012 -Wall -o "$work/logic_reset_tb.vvp" "$root/benches/logic_reset_tb.sv" "$root/rtl/correct.sv"
vvp -n "$work/logic_reset_tb.vvp" > "$work/logic_reset_tb.log" 2>&1 || { cat "$work/logic_reset_tb.log"; exit 1; }
awk '!/^[a-z_]* = [0-9]/ && shown++ < 30' "$work/logic_reset_tb.log"
figure reset_unknowns "$work/logic_reset_tb.log"
