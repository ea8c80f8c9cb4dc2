#!/bin/sh
# ORFS on flow/kumo_wrap in its own run folder, build/flow, with NUM_CORES from the first argument;
# the final database, GDS, netlist, SDC and parasitics are kept in build/block.
set -u
root=$(pwd)
flow=${FLOW_HOME:-/opt/orfs/flow}
cores=${1:?usage: route.sh CORES}
rm -rf build/flow build/block
mkdir -p build/flow build/block

# a clean make, since ours would hand its flags and variables down
env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C "$flow" -f "$flow/Makefile" \
    DESIGN_CONFIG="$root/flow/kumo_wrap/config.mk" WORK_HOME="$root/build/flow" KUMO_ROOT="$root" \
    NUM_CORES="$cores" > build/flow/flow.log 2>&1
status=$?
if [ "$status" -ne 0 ]; then
    tail -30 build/flow/flow.log
    echo "route: the ORFS run exited $status; its log is build/flow/flow.log"
    exit 1
fi

# the stage table that ORFS prints last
awk '/^Log / { table = "" } { table = table $0 "\n" } END { printf "%s", table }' build/flow/flow.log
results=build/flow/results/ihp-sg13g2/kumo_wrap/base
for ending in odb gds v sdc spef; do
    cp "$results/6_final.$ending" build/block/ || exit 1
done
