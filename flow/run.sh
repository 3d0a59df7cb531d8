#!/bin/sh
# ----------------------------------------------------------------------------
# run.sh     stock ORFS flow of the gain decoder, from scratch
# ----------------------------------------------------------------------------
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"

# yosys-abc hangs with a long TMPDIR
export TMPDIR=/tmp

: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow folder}"
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"

rm -rf "$work"
mkdir -p "$work"
orfs() {
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$@"
}

# synthesis to the routed and extracted design
orfs finish

# The kit's KLayout deck asks for four threads. A run-time copy asks for one.
sed 's/^threads([0-9]*)/threads(1)/' \
    "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" > "$work/sky130hd.lydrc"
orfs drc KLAYOUT_DRC_FILE="$work/sky130hd.lydrc"

# inputs of this run, so that a stale routed design is refused
cd "$root"
sha256sum rtl/*.sv flow/config.mk flow/pga_decoder.sdc > "$work/inputs.sha256"
