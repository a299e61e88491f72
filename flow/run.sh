#!/usr/bin/env bash
# saichop decimator flow
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
results=$work/results/ihp-sg13g2/saichop_decimator/base
logs=$work/logs/ihp-sg13g2/saichop_decimator/base

fail() { echo "decimator_flow: $*" >&2; exit 1; }

# check the tools and the kit's flow
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the OpenROAD flow"
for tool in openroad yosys make; do
    command -v "$tool" >/dev/null || fail "missing tool: $tool"
done
platform=$FLOW_HOME/platforms/ihp-sg13g2

# Yosys's abc stalls with a long TMPDIR when TERM is unset or dumb, so both are set here.
export TMPDIR=/tmp
case "${TERM:-dumb}" in dumb) export TERM=xterm ;; esac

# run the stock flow to GDS in a fresh folder
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"
mkdir -p "$work"
echo "decimator_flow: running the flow in $work"
started=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" SAICHOP_ROOT="$root" \
        WORK_HOME="$work" NUM_CORES=2 > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    fail "the flow failed, see $work/flow.log"
fi
echo "decimator_flow: flow finished in $(( $(date +%s) - started )) s"

# add up the CPU time of every step
awk '/CPU time: user/ { for (i = 1; i <= NF; i++) { if ($i == "user") user += $(i + 1); if ($i == "sys") sys += $(i + 1) } }
     END { printf "decimator_flow: flow steps took %.1f CPU-s (user %.1f, system %.1f)\n", user + sys, user, sys }' \
    "$logs"/*.log

# check the final views
for file in 6_final.odb 6_final.spef 6_final.gds; do
    [ -s "$results/$file" ] || fail "the flow wrote no $file"
done

# count the detailed-route violations
route_log=$logs/5_2_route.log
[ -s "$route_log" ] || fail "no detailed-route log $route_log"
violations=$(sed -nE 's/^\[INFO DRT-0199\] +Number of violations = ([0-9]+)\.?$/\1/p' "$route_log" | tail -n 1)
[ -n "$violations" ] || fail "no violation count in $route_log"

# time the routed design at both corners with the derate of the constraints
timing=$work/timing.log
SLOW_LIB=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib FAST_LIB=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib \
    RESULTS=$results SDC=$root/flow/constraint.sdc \
    openroad -no_splash -exit -threads 1 "$root/flow/timing.tcl" > "$timing" 2>&1 || {
    tail -n 20 "$timing" >&2
    fail "timing failed, see $timing"
}
if grep -E '^(Error|\[ERROR)' "$timing" >&2; then fail "timing reported errors, see $timing"; fi
unconstrained=$(grep -cE '^Warning: There (is|are) [0-9]+ unconstrained endpoints?' "$timing" || true)
[ "$unconstrained" -eq 0 ] || fail "unconstrained endpoints, see $timing"

# take the worst of both corners
python3 "$root/scripts/flow_slack.py" "$timing" || fail "no slack of both corners in $timing"
echo "route_violations = $violations"
