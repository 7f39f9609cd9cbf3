#!/bin/sh
set -u

bench=${1:-}
case $bench in
  sequencer) figure=failures ;;
  reset) figure=unknown_outputs ;;
  *) echo "usage: tb/run_bench.sh sequencer|reset [+plusarg ...]" >&2; exit 2 ;;
esac
shift

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
cells=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
mkdir -p "$work" || exit 1
for file in "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"; do
  [ -f "$file" ] || { echo "missing $file" >&2; exit 1; }
done

# The kit's gates in the clock paths are read from its own library, functional and without power pins.
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s "${bench}_tb" -o "$work/${bench}_tb.vvp" \
  "$root/tb/${bench}_tb.sv" "$root/tb/clock_gates.sv" "$root/rtl/test_sequencer.sv" "$root/model/channel_model.sv" \
  -l "$cells/primitives.v" -l "$cells/sky130_fd_sc_hd.v" || { echo "compilation failed" >&2; exit 1; }

# Noise stays off, so that every decision of the model repeats exactly.
vvp -n "$work/${bench}_tb.vvp" +enc_e=0 "$@" > "$work/${bench}.log" 2>&1
status=$?
cat "$work/${bench}.log"
if [ $status -ne 0 ]; then
  echo "vvp exited with status $status" >&2
  exit 1
fi
if ! grep -Eq "^$figure = [0-9]+$" "$work/${bench}.log"; then
  echo "no '$figure = N' line in the output" >&2
  exit 1
fi
