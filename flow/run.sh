#!/usr/bin/env bash
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-${SIGNOFF_DIR:-$root/build/flow}}")
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/sequencer/base

fail() {
    echo "flow failed: $1" >&2
    [ -n "${2:-}" ] && [ -f "$2" ] && tail -n 40 "$2" >&2
    exit 1
}

[ -d "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set to an ORFS flow folder"
mkdir -p "$work"
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects" "$work"/timing_*.rpt* "$work"/timing_*.spef
cd "$work"

TIMEFORMAT='flow time: %R s wall, %U s user, %S s system'
time {
    # the machine's cores are shared with long simulation sweeps
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES=2 finish drc > orfs.log 2>&1 || fail "ORFS make finish drc" orfs.log

    # The flow extracts at nominal RC only. Each corner is timed on it scaled to the
    # kit's own RC extreme: resistance, coupling and ground capacitance by the median
    # ratios of the kit's maximum and minimum OpenRCX rules to its nominal ones
    # (libs.tech/librelane/openrcx), maximum at the slow corner and minimum at the fast.
    for corner in slow fast; do
        case $corner in
            slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
                  rc="1.17 1.10 1.155" ;;
            fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
                  rc="0.83 0.90 0.85" ;;
        esac
        read -r res_factor cc_factor gndc_factor <<< "$rc"
        FLOW_RESULTS=$results TIMING_LIBERTY=$liberty TIMING_REPORT=$work/timing_$corner.rpt \
            RCX_RULES=$platform/rcx_patterns.rules TIMING_SPEF=$work/timing_$corner.spef \
            TIMING_RES_FACTOR=$res_factor TIMING_CC_FACTOR=$cc_factor TIMING_GNDC_FACTOR=$gndc_factor \
            SEQUENCER_SDC=$root/flow/sequencer.sdc \
            openroad -exit -no_init -no_splash -threads 2 "$root/flow/timing.tcl" \
            > "timing_$corner.log" 2>&1 || fail "timing at the $corner corner" "timing_$corner.log"
        grep -q "^\[ERROR" "timing_$corner.log" && fail "timing at the $corner corner" "timing_$corner.log"
    done
}

cd "$root"
python3 -m bollard_null.flow "$work" || fail "figures could not be read from $work"
