#!/bin/sh
#-------------------------------------------------------------------------------
# run_flow.sh    Stock OpenROAD flow on the sequencer, with figures
#-------------------------------------------------------------------------------
set -e

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
platform=${FLOW_HOME:?FLOW_HOME is not set}/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/flecam_seq/base

#------------------------------------------------------------------ flow
rm -rf "$work"
mkdir -p "$work"
make -C "$FLOW_HOME" NUM_CORES=2 DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log"; exit 1; }

#------------------------------------------------------------------ corners
for corner in slow fast; do
    case $corner in
        slow) lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    FLOW_RESULTS=$results CORNER_LIB=$lib \
        openroad -no_init -no_splash -exit "$root/flow/sta_corner.tcl" \
        > "$work/sta_$corner.log" 2>&1 || { tail -20 "$work/sta_$corner.log"; exit 1; }
done

#------------------------------------------------------------------ figures
python3 "$root/flow/flow_figures.py" "$work"
