#!/usr/bin/env bash
# Stock OpenROAD flow on adc4_logic; prints route violations and the worst setup and hold slack.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=$(realpath -m "${1:-$root/build/flow}")
flow_home=${FLOW_HOME:-/opt/orfs/flow}
design=ihp-sg13g2/adc4_logic/base

case $run in
  / | "$root" | "$root/flow" | "$HOME") echo "refusing to clear $run" >&2; exit 2 ;;
esac
rm -rf "$run"
mkdir -p "$run"

start=$(date +%s)
if ! TMPDIR=/tmp make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" \
     NUM_CORES="$(nproc)" finish > "$run/flow.log" 2>&1; then
  tail -n 30 "$run/flow.log" >&2
  echo "flow failed, log in $run/flow.log" >&2
  exit 1
fi
echo "flow took $(( $(date +%s) - start )) s on $(nproc) cores, log in $run/flow.log"

# last number that a report line gives, or stop
pick() {
  local file=$1 pattern=$2 value
  [ -f "$file" ] || { echo "missing $file" >&2; return 1; }
  value=$(sed -nE "s/$pattern/\1/p" "$file" | tail -n 1)
  [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || { echo "no line /$pattern/ in $file" >&2; return 1; }
  echo "$value"
}

reports=$run/reports/$design
violations=$(pick "$run/logs/$design/5_2_route.json" '.*"detailedroute__route__drc_errors": *([0-9]+).*')
setup=$(pick "$reports/6_finish.rpt" '^worst slack max (-?[0-9.]+)$')
hold=$(pick "$reports/6_finish.rpt" '^worst slack min (-?[0-9.]+)$')

for corner in slow fast; do
  corner_setup=$(pick "$reports/6_corner_slack.rpt" "^$corner max (-?[0-9.]+)$")
  corner_hold=$(pick "$reports/6_corner_slack.rpt" "^$corner min (-?[0-9.]+)$")
  echo "$corner corner: setup slack $corner_setup ns, hold slack $corner_hold ns"
done
cells=$(pick "$run/logs/$design/5_1_grt.json" '.*"globalroute__design__instance__count__stdcell": *([0-9]+).*')
echo "placed cells before filling: $cells"

echo "route_violations = $violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
