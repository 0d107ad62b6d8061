#!/bin/bash
# SAR logic bench around the model and the reset test, in Icarus
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-${1:?give a work folder}}
mkdir -p "$work"
cd "$work"

# figure NAME LOG prints the one line NAME = N that the log holds, or fails
figure() {
    local line
    line=$(grep -E "^$1 = [0-9]+$" "$2") || { echo "$2 has no $1 line" >&2; return 1; }
    [ "$(printf '%s\n' "$line" | wc -l)" -eq 1 ] || { echo "$2 has more than one $1 line" >&2; return 1; }
    echo "$line"
}

iverilog -g2012 -o reset.vvp "$root/rtl/sar_logic.sv" "$root/rtl/tb/sar_reset_tb.sv"
vvp -n reset.vvp >reset.log
reset=$(figure unknown_outputs reset.log)

iverilog -g2012 -o bench.vvp "$root/rtl/kagtac_model.sv" "$root/rtl/sar_logic.sv" "$root/rtl/tb/sar_logic_tb.sv"
vvp -n bench.vvp +model_params="$root/tests/cases/model_nominal.params" >bench.log
grep '^FAIL' bench.log | head -20 >&2 || true
bench=$(figure failures bench.log)

echo "$(figure frames bench.log)"
echo "$bench"
echo "$reset"
