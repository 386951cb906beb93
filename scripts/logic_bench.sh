#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/.."

build=build/tb
mkdir -p "$build"
rm -f "$build/tb_controller.vvp" "$build/tb_controller.log"

if ! iverilog -g2012 -Wall -I tests/rtl -o "$build/tb_controller.vvp" rtl/*.sv tests/rtl/tb_controller.sv >&2; then
    echo "logic bench: build failed" >&2
    exit 1
fi

vvp -n "$build/tb_controller.vvp" > "$build/tb_controller.log" 2>&1
status=$?
grep '^FAIL' "$build/tb_controller.log" >&2

if [ $status -ne 0 ] || ! grep -q '^bench complete$' "$build/tb_controller.log"; then
    echo "logic bench: simulation did not finish (see $build/tb_controller.log)" >&2
    exit 1
fi

# A bench that did not finish must not print a figure.
figures="failures unknown_outputs random_enables random_accepts random_accepts_per_64 square_enables
square_accepts stuck_enables stuck_accepts cal_us cal_retry_us cut_charge_phase_us"
lines=()
for name in $figures; do
    line=$(grep -E "^$name = [0-9]+(\.[0-9]+)?$" "$build/tb_controller.log")
    if [ -z "$line" ]; then
        echo "logic bench: $name missing from the log" >&2
        exit 1
    fi
    lines+=("$line")
done
printf '%s\n' "${lines[@]}"
