#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/logic_reset}")
cells=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
netlist=$root/build/ctrl/sorvane_ctrl.v
mkdir -p "$work"

if [ ! -f "$netlist" ]; then
    echo "no synthesised netlist at $netlist (make logic)" >&2
    exit 1
fi

# the RTL, then the synthesised netlist on the kit's cell models
iverilog -g2012 -s logic_reset -o "$work/rtl.vvp" "$root/benches/logic_reset.sv" "$root/rtl/sorvane_ctrl.sv"
iverilog -g2012 -s logic_reset -o "$work/gates.vvp" "$root/benches/logic_reset.sv" "$netlist" \
    "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" 2> "$work/gates_compile.log" \
    || { cat "$work/gates_compile.log" >&2; exit 1; }

total=0
for view in rtl gates; do
    vvp -n "$work/$view.vvp" > "$work/$view.log"
    count=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$work/$view.log")
    if [ -z "$count" ]; then
        cat "$work/$view.log" >&2
        echo "no count from the $view run" >&2
        exit 1
    fi
    grep ' is [xz]$' "$work/$view.log" | sed "s/^/$view: /" || true
    total=$((total + count))
done
echo "unknown_outputs = $total"
