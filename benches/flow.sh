#!/bin/sh
# ----------------------------------------------------------------------------
# flow.sh     slack and violations of the routed decoder
# ----------------------------------------------------------------------------
set -eu

flow=build/flow
results=$flow/results/sky130hd/pga_decoder/base
reports=$flow/reports/sky130hd/pga_decoder/base
work="${SIGNOFF_DIR:-$flow/bench}"
mkdir -p "$work"

# The bench re-times the design that flow/run.sh routed. A missing run, or
# one made from other RTL, SDC or settings, is refused.
for file in "$flow/inputs.sha256" "$results/6_final.odb" "$results/6_final.sdc" \
            "$results/6_final.spef" "$reports/5_route_drc.rpt" "$reports/6_drc_count.rpt"; do
    [ -f "$file" ] || { echo "missing $file: run make flow" >&2; exit 1; }
done
sha256sum --check --quiet "$flow/inputs.sha256" >&2 || { echo "routed design is stale: run make flow" >&2; exit 1; }

# router's DRC report lists one violation type line per marker
route_drc=$(grep -c "violation type" "$reports/5_route_drc.rpt" || true)
klayout_drc=$(cat "$reports/6_drc_count.rpt")
case "$klayout_drc" in
    ''|*[!0-9]*) echo "unreadable KLayout DRC count" >&2; exit 1 ;;
esac
echo "route DRC $route_drc, KLayout DRC $klayout_drc" >&2

# the timing run's lines go to the log as text, not as figures
status=0
RESULTS="$results" WORK="$work" openroad -no_init -exit flow/signoff_checks.tcl > "$work/openroad.log" 2>&1 || status=$?
sed 's/ = /: /' "$work/openroad.log" >&2
[ "$status" -eq 0 ] || exit 1

figure() {
    value=$(sed -n "s/^$1 = \([-0-9.][0-9.]*\)\$/\1/p" "$work/openroad.log")
    [ -n "$value" ] || { echo "no $1 in the timing run" >&2; exit 1; }
    echo "$value"
}
setup=$(figure setup_slack_ns)
hold=$(figure hold_slack_ns)
derate=$(figure derate_pct)
check_errors=$(figure check_errors)

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $((route_drc + klayout_drc + check_errors))"
echo "derate_pct = $derate"
