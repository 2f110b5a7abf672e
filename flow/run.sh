#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh  sequencer through the OpenROAD flow, with its figures
# ------------------------------------------------------------------------------

set -euo pipefail
trap 'echo "run.sh: line $LINENO failed, logs in build/flow" >&2' ERR
cd "$(dirname "$0")/.."

work=$PWD/build/flow
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib
export RESULTS_DIR=$work/results/ihp-sg13g2/annexbias_seq/base

# Yosys's abc hangs when TMPDIR is long.
export TMPDIR=/tmp

# The flow's Makefile is not safe under a caller's -j, which a make that
# starts the sign-off passes down in MAKEFLAGS.
unset MAKEFLAGS MFLAGS MAKELEVEL

# ---- RTL to GDS --------------------------------------------------------------

rm -rf "$work"
mkdir -p "$work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PWD/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=2 >"$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow failed, see build/flow/flow.log" >&2
    exit 1
fi

# ---- figures -----------------------------------------------------------------

figure() {
    if [[ ! $2 =~ ^-?[0-9]+(\.[0-9]+)?$ ]]; then
        echo "$1 could not be read" >&2
        exit 1
    fi
    echo "$1 = $2"
}

DRC_REPORT=$work/check_drc.rpt \
    openroad -no_init -no_splash -exit flow/drc.tcl >"$work/check_drc.log" 2>&1
test -f "$work/check_drc.rpt"
figure route_violations "$(grep -c '^violation type' "$work/check_drc.rpt" || true)"

LIBERTY=$lib/sg13g2_stdcell_slow_1p08V_125C.lib CHECK=max \
    sta -no_init -no_splash -exit flow/sta.tcl >"$work/sta_slow.log" 2>&1
figure setup_slack_ns "$(awk '/^worst_slack_ns/ {print $2}' "$work/sta_slow.log")"

LIBERTY=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib CHECK=min \
    sta -no_init -no_splash -exit flow/sta.tcl >"$work/sta_fast.log" 2>&1
figure hold_slack_ns "$(awk '/^worst_slack_ns/ {print $2}' "$work/sta_fast.log")"
