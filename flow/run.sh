#!/bin/sh
# usage: flow/run.sh [WORK_FOLDER]  (default build/flow)
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "run.sh: FLOW_HOME does not hold the OpenROAD flow" >&2
    exit 1
fi
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" ]; then
    echo "run.sh: PDK_ROOT does not hold sky130A" >&2
    exit 1
fi
for tool in make yosys openroad; do
    command -v "$tool" >/dev/null || { echo "run.sh: missing tool: $tool" >&2; exit 1; }
done

# every run starts from synthesis
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work"/sta_*
cd "$work"

# one thread, because a second one shortens the routing stages but adds to their CPU time, and the
# flow shares the machine with the simulations of a sign-off run
export NUM_CORES="${NUM_CORES:-1}"

# the flow's python helpers would otherwise leave bytecode beside themselves in FLOW_HOME
export PYTHONDONTWRITEBYTECODE=1

# stock flow, synthesis to the final report
# each stage group runs in one make, and the GDS is not merged
make --no-print-directory --file="$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" synth
make --no-print-directory --file="$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    do-floorplan do-place do-cts do-route do-finish

# each corner alone on the routed design and its extraction, and power at typical
results="$work/results/sky130hd/dalsine_logic/base"
lib_dir="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
for corner in slow:ss_100C_1v60 fast:ff_n40C_1v95 typical:tt_025C_1v80; do
    name=${corner%%:*}
    DALSINE_ODB="$results/6_final.odb" \
    DALSINE_SDC="$root/flow/dalsine_logic.sdc" \
    DALSINE_SPEF="$results/6_final.spef" \
    DALSINE_LIB="$lib_dir/sky130_fd_sc_hd__${corner#*:}.lib" \
    DALSINE_REPORT="$work/sta_$name.rpt" \
        openroad -no_init -no_splash -exit "$root/flow/sta_corner.tcl" > "$work/sta_$name.log" 2>&1 || {
            echo "run.sh: timing at the $name corner failed, see $work/sta_$name.log" >&2
            exit 1
        }
done
