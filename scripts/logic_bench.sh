#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/.."

build=build/tb
mkdir -p "$build"
rm -f "$build/tb_controller.vvp" "$build/tb_controller.log"

if ! iverilog -g2012 -Wall -o "$build/tb_controller.vvp" rtl/*.sv tests/rtl/tb_controller.sv >&2; then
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
failures=$(grep -E '^failures = [0-9]+$' "$build/tb_controller.log")
unknown=$(grep -E '^unknown_outputs = [0-9]+$' "$build/tb_controller.log")
if [ -z "$failures" ] || [ -z "$unknown" ]; then
    echo "logic bench: figures missing from the log" >&2
    exit 1
fi

echo "$failures"
echo "$unknown"
