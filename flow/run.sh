#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/.."
root=$(pwd)

: "${PDK_ROOT:=/opt/pdk}"
: "${FLOW_HOME:=/opt/orfs/flow}"
export PDK_ROOT FLOW_HOME
export TMPDIR=/tmp

work=build/flow
results=results/sky130hd/controller/base
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd
rcx=$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A

rm -rf "$work"
mkdir -p "$work/sta"

# STOCK FLOW
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME=. NUM_CORES=2 finish) > "$work/flow.log" 2>&1; then
    echo "flow: the OpenROAD flow failed (see $work/flow.log)" >&2
    exit 1
fi

# SIGN-OFF TIMING
# One corner per session, each with its own extraction: slow with maximum RC, fast with
# minimum RC. The typical session only estimates power.
run_corner() {
    local name=$1 library=$2 rc=$3 power=$4
    if ! (cd "$work" && env LIBERTY="${liberty}__$library.lib" RESULTS_DIR=$results \
            SDC_PATH="$root/flow/controller.sdc" RCX_RULES="$rcx.$rc.calibre" \
            SPEF="sta/$name.spef" POWER=$power \
            openroad -exit -no_init "$root/flow/sta.tcl") > "$work/sta/$name.log" 2>&1; then
        echo "flow: timing session $name failed (see $work/sta/$name.log)" >&2
        exit 1
    fi
}

run_corner slow ss_100C_1v60 max 0
run_corner fast ff_n40C_1v95 min 0
run_corner typical tt_025C_1v80 nom 1

python3 flow/report.py "$work"
