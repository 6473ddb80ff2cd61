#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh  --  sequencer through ORFS, timed at slow and fast
# ------------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$run"
run=$(cd "$run" && pwd)

fail() {
    echo "flow: $*" >&2
    exit 1
}

[ -f "${FLOW_HOME:-}/Makefile" ] || fail "no OpenROAD-flow-scripts at FLOW_HOME (${FLOW_HOME:-unset})"
command -v openroad >/dev/null || fail "openroad is not installed"
command -v yosys >/dev/null || fail "yosys is not installed"

export PROJECT_ROOT=$root
export TMPDIR=/tmp
export NUM_CORES=${NUM_CORES:-2}

orfs=(make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run/orfs")
results=$run/orfs/results/ihp-sg13g2/sequencer/base
reports=$run/orfs/reports/ihp-sg13g2/sequencer/base
logs=$run/orfs/logs/ihp-sg13g2/sequencer/base

# ------------------------------------------------------------------ flow

rm -rf "$run/orfs" "$run/sta"
mkdir -p "$run/sta"
"${orfs[@]}" route > "$run/flow.log" 2>&1 || fail "ORFS stopped, see $run/flow.log"
[ -f "$results/5_route.odb" ] || fail "ORFS wrote no routed database"

setting() {
    "${orfs[@]}" "print-$1" | sed -n "s/^$1: //p"
}

# ------------------------------------------------------------------ timing

# One session for each corner, so that no corner's clock latency leaks into
# the other's.
cat > "$run/sta/sta.tcl" <<'TCL'
set corner $::env(STA_CORNER)
foreach library $::env(STA_LIBS) {
    read_liberty $library
}
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
set_timing_derate -early 0.95
set_timing_derate -late  1.05

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(STA_RCX)
write_spef $corner.spef
read_spef $corner.spef
set_propagated_clock [all_clocks]

check_setup -verbose > check_$corner.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > electrical_$corner.rpt
report_checks -path_delay max -digits 3 > setup_$corner.rpt
report_checks -path_delay min -digits 3 > hold_$corner.rpt
if {$corner eq "slow"} {
    check_antennas -report_file antenna.rpt
}
TCL

for corner in slow fast; do
    libraries=$(setting "$(echo "$corner" | tr a-z A-Z)_LIB_FILES")
    [ -n "$libraries" ] || fail "ORFS gives no Liberty for the $corner corner"
    (cd "$run/sta" && STA_CORNER=$corner STA_LIBS=$libraries STA_ODB=$results/5_route.odb \
        STA_SDC=$root/flow/sequencer.sdc STA_RCX=$(setting RCX_RULES) \
        openroad -exit -no_init -threads "$NUM_CORES" sta.tcl > "sta_$corner.log" 2>&1) \
        || fail "timing at the $corner corner stopped, see $run/sta/sta_$corner.log"
done

# ------------------------------------------------------------------ figures

# worst slack of a report_checks file; nothing if a slack line does not parse
worst() {
    awk '/slack \(/ {
             if ($0 !~ /^ *-?[0-9]+\.[0-9]+ +slack \((MET|VIOLATED)\) *$/) { bad = 1; next }
             if (n == 0 || $1 + 0 < w) { w = $1 + 0; t = $1 }
             n++
         }
         END { if (n && !bad) print t }' "$1"
}

declare -A slack
for corner in slow fast; do
    [ -f "$run/sta/check_$corner.rpt" ] || fail "no check_setup report at $corner"
    [ ! -s "$run/sta/check_$corner.rpt" ] || fail "check_setup at $corner is not clean, see $run/sta/check_$corner.rpt"
    [ -f "$run/sta/electrical_$corner.rpt" ] || fail "no slew, load and fanout report at $corner"
    [ ! -s "$run/sta/electrical_$corner.rpt" ] || fail "Liberty's limits are broken at $corner, see $run/sta/electrical_$corner.rpt"
    for kind in setup hold; do
        [ -f "$run/sta/${kind}_$corner.rpt" ] || fail "no $kind report at $corner"
        slack[$kind.$corner]=$(worst "$run/sta/${kind}_$corner.rpt")
        [ -n "${slack[$kind.$corner]}" ] || fail "no $kind slack in $run/sta/${kind}_$corner.rpt"
    done
done
setup=$(printf '%s\n' "${slack[setup.slow]}" "${slack[setup.fast]}" | sort -g | head -1)
hold=$(printf '%s\n' "${slack[hold.slow]}" "${slack[hold.fast]}" | sort -g | head -1)

# The detailed router's last count and its report must agree.
[ -f "$reports/5_route_drc.rpt" ] || fail "no routing DRC report"
drc_log=$(sed -n 's/.*DRT-0199\] *Number of violations = \([0-9]*\)\..*/\1/p' "$logs/5_2_route.log" | tail -1)
[ -n "$drc_log" ] || fail "no violation count in $logs/5_2_route.log"
drc_report=$(grep -c '^ *violation type:' "$reports/5_route_drc.rpt" || true)
[ "$drc_log" = "$drc_report" ] || fail "the router counts $drc_log violations, its report $drc_report"

antenna=$(sed -n 's/.*ANT-0002\] Found \([0-9]*\) net violations\..*/\1/p' "$run/sta/sta_slow.log")
[ -n "$antenna" ] || fail "no antenna count in $run/sta/sta_slow.log"

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $(( drc_log + antenna ))"
