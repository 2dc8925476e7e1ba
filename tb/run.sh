#!/usr/bin/env bash
# The logic's bench and reset test in Icarus; prints failures and unknown_outputs
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$out"
for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "logic: missing tool $tool" >&2; exit 1; }
done

# run NAME FIGURE SOURCES...: compile, simulate, and demand the figure exactly once
run() {
  local name=$1 figure=$2
  shift 2
  iverilog -g2012 -Wall -o "$out/$name.vvp" "$@" || { echo "logic: $name does not compile" >&2; exit 1; }
  vvp -n "$out/$name.vvp" > "$out/$name.log" 2>&1 || { echo "logic: $name stopped" >&2; cat "$out/$name.log"; exit 1; }
  grep -v "^$figure = " "$out/$name.log" || true
  local lines
  lines=$(grep -cE "^$figure = [0-9]+$" "$out/$name.log" || true)
  if [ "$lines" != 1 ]; then
    echo "logic: $name printed $figure $lines times, not once" >&2
    exit 1
  fi
  grep -E "^$figure = [0-9]+$" "$out/$name.log"
}

run sar_tb failures \
  "$root/rtl/kaudet_sar.sv" "$root/tb/kaudet_pixel_model.sv" "$root/tb/kaudet_sar_tb.sv"
run sar_reset_tb unknown_outputs \
  "$root/rtl/kaudet_sar.sv" "$root/tb/kaudet_sar_reset_tb.sv"
