#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh   logic through ORFS, then DRC, timing and power
# ------------------------------------------------------------------------------

set -euo pipefail

# Yosys's ABC hangs where TERM is unset or dumb and TMPDIR is long.
export TMPDIR=/tmp

export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
pdk="${PDK_ROOT:-/opt/pdk}/ihp-sg13g2"
root="$(cd "$(dirname "$0")/.." && pwd)"
flow="$root/flow"
work="${SIGNOFF_DIR:-$(mktemp -d)}"
work="$(cd "$work" && pwd)"
platform="$FLOW_HOME/platforms/ihp-sg13g2"
orfs="$work/orfs"
results="$orfs/results/ihp-sg13g2/okapipe_logic/base"
reports="$work/reports"
rtl=(adc_logic.sv alignment.sv calibration.sv trim_select.sv thermometer.sv)

fail() {
  echo "flow: $*" >&2
  exit 1
}

# the number after "NAME = " in a log, or a failure
figure() {
  local value
  value="$(sed -n -E "s/^$1 = ([-+0-9.eE]+)$/\1/p" "$2" | tail -n 1)"
  [[ "$value" =~ ^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$ ]] || fail "no $1 in $2"
  echo "$value"
}

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

rm -rf "$orfs" "$reports" "$work/drc"
mkdir -p "$orfs" "$reports"

(cd "$orfs" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$orfs") \
  > "$work/flow.log" 2>&1 || fail "ORFS stopped, see $work/flow.log"
for file in 6_final.odb 6_final.gds 6_final.v; do
  [ -s "$results/$file" ] || fail "ORFS left no $file"
done

# ------------------------------------------------------------------------------
# Antenna, routing and extraction
# ------------------------------------------------------------------------------

RESULTS="$results" REPORTS="$reports" RCX_RULES="$platform/rcx_patterns.rules" \
  openroad -no_init -no_splash -exit "$flow/checks.tcl" > "$reports/checks.log" 2>&1 \
  || fail "checks stopped, see $reports/checks.log"
antenna="$(figure antenna "$reports/checks.log")"
route_drc="$(figure route_drc "$reports/checks.log")"

# ------------------------------------------------------------------------------
# Kit DRC
# ------------------------------------------------------------------------------
# Density is left out because it is judged where the macro is filled, not on
# the block alone. The deck exits with 1 when it finds violations, which are
# then counted from its database.

python3 "$pdk/libs.tech/klayout/tech/drc/run_drc.py" --path="$results/6_final.gds" \
  --topcell=adc_logic --run_dir="$work/drc" --mp=2 --no_density --antenna \
  > "$work/drc.log" 2>&1 || grep -q 'Violations were detected' "$work/drc.log" \
  || fail "KLayout DRC stopped, see $work/drc.log"
layout_drc="$(python3 - "$work"/drc/*.lyrdb <<'EOF'
import sys
import xml.etree.ElementTree as tree

if len(sys.argv) != 2:
    sys.exit("expected one DRC database")
print(len(tree.parse(sys.argv[1]).getroot().findall("./items/item")))
EOF
)" || fail "no single DRC database in $work/drc"

# ------------------------------------------------------------------------------
# Timing at the slow and fast corners
# ------------------------------------------------------------------------------

declare -A liberty=(
  [slow]=sg13g2_stdcell_slow_1p08V_125C.lib
  [fast]=sg13g2_stdcell_fast_1p32V_m40C.lib
  [typical]=sg13g2_stdcell_typ_1p20V_25C.lib
)
declare -A slack electrical derate

for corner in slow fast; do
  mkdir -p "$reports/$corner"
  LIBERTY="$platform/lib/${liberty[$corner]}" NETLIST="$results/6_final.v" \
  CONSTRAINTS="$flow/constraint.sdc" PARASITICS="$reports/$corner.spef" REPORTS="$reports/$corner" \
    sta -no_init -no_splash -exit "$flow/sta.tcl" > "$reports/$corner/sta.log" 2>&1 \
    || fail "OpenSTA stopped at the $corner corner, see $reports/$corner/sta.log"
  setup="$(sed -n -E 's/^worst slack max (\S+)$/\1/p' "$reports/$corner/sta.log")"
  hold="$(sed -n -E 's/^worst slack min (\S+)$/\1/p' "$reports/$corner/sta.log")"
  slack[$corner]="$(awk -v setup="$setup" -v hold="$hold" \
    'BEGIN { if (setup !~ /^-?[0-9.]+$/ || hold !~ /^-?[0-9.]+$/) exit 1
             printf "%.3f", (setup < hold ? setup : hold) }')" \
    || fail "no setup or hold slack at the $corner corner, see $reports/$corner/sta.log"
  electrical[$corner]="$(figure electrical "$reports/$corner/sta.log")"
  derate[$corner]="$(figure derate_pct "$reports/$corner/sta.log")"
done

# ------------------------------------------------------------------------------
# Activity and power
# ------------------------------------------------------------------------------
# The routed netlist must give the RTL's DOUT sample for sample before its
# activity is used.

sources=("$flow/activity_tb.sv" "$root/bench/logic/stage_model.sv")

iverilog -g2012 -o "$work/activity_rtl.vvp" "${sources[@]}" "${rtl[@]/#/$root/rtl/}" \
  > "$work/activity_rtl.log" 2>&1 || fail "RTL activity bench did not compile"
vvp -n "$work/activity_rtl.vvp" >> "$work/activity_rtl.log" 2>&1 \
  || fail "RTL activity run failed, see $work/activity_rtl.log"

# The cell models' specify blocks draw warnings from Icarus that do not
# affect a zero-delay run.
iverilog -g2012 -o "$work/activity_gates.vvp" "${sources[@]}" "$results/6_final.v" \
  "$platform/verilog/sg13g2_stdcell.v" > "$work/activity_gates.log" 2>&1 \
  || fail "routed netlist did not compile, see $work/activity_gates.log"
vvp -n "$work/activity_gates.vvp" +vcd="$work/activity.vcd" >> "$work/activity_gates.log" 2>&1 \
  || fail "routed netlist activity run failed, see $work/activity_gates.log"

[ "$(figure signature "$work/activity_rtl.log")" = "$(figure signature "$work/activity_gates.log")" ] \
  || fail "routed netlist and RTL disagree on DOUT"

mkdir -p "$reports/typical"
LIBERTY="$platform/lib/${liberty[typical]}" NETLIST="$results/6_final.v" \
CONSTRAINTS="$flow/constraint.sdc" PARASITICS="$reports/typical.spef" REPORTS="$reports/typical" \
ACTIVITY="$work/activity.vcd" \
  sta -no_init -no_splash -exit "$flow/sta.tcl" > "$reports/typical/sta.log" 2>&1 \
  || fail "OpenSTA power stopped, see $reports/typical/sta.log"
power="$(figure power_mw "$reports/typical/sta.log")"

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

violations=$((route_drc + antenna + layout_drc + ${electrical[slow]} + ${electrical[fast]}))
derate_pct="$(awk -v slow="${derate[slow]}" -v fast="${derate[fast]}" \
  'BEGIN { printf "%g", (slow < fast ? slow : fast) }')"

cat > "$reports/violations.txt" <<EOF
route_drc        = $route_drc
antenna          = $antenna
layout_drc       = $layout_drc
electrical_slow  = ${electrical[slow]}
electrical_fast  = ${electrical[fast]}
EOF

echo "violations = $violations"
echo "slack_slow_ns = ${slack[slow]}"
echo "slack_fast_ns = ${slack[fast]}"
echo "derate_pct = $derate_pct"
echo "logic_power_mw = $power"
echo "flow: reports in $work" >&2
