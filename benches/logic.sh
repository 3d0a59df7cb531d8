#!/bin/sh
# ----------------------------------------------------------------------------
# logic.sh     decoder RTL benches in Icarus, summed figures
# ----------------------------------------------------------------------------
set -eu

work="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$work"

failures=0
checks=0
unknowns=0

for bench in pga_decoder_tb pga_decoder_reset_tb; do
    iverilog -g2012 -Wall -Wno-timescale -o "$work/$bench.vvp" -s "$bench" \
        rtl/pga_decoder.sv rtl/pga_decoder_gate.sv "tb/$bench.sv" >&2
    vvp -n "$work/$bench.vvp" > "$work/$bench.log"

    # each bench's own counts go to the log as text, not as figures
    sed "s/^/$bench: /; s/ = /: /" "$work/$bench.log" >&2

    # a bench that stopped early or printed a figure twice is not a result
    for name in failures checks unknowns; do
        count=$(grep -c "^$name = [0-9][0-9]*\$" "$work/$bench.log" || true)
        if [ "$count" -ne 1 ]; then
            echo "$bench: no single $name figure" >&2
            exit 1
        fi
    done
    grep -q '\$finish called' "$work/$bench.log" || { echo "$bench: did not finish" >&2; exit 1; }

    failures=$((failures + $(sed -n 's/^failures = //p' "$work/$bench.log")))
    checks=$((checks + $(sed -n 's/^checks = //p' "$work/$bench.log")))
    unknowns=$((unknowns + $(sed -n 's/^unknowns = //p' "$work/$bench.log")))
done

echo "failures = $failures"
echo "checks = $checks"
echo "unknowns = $unknowns"
