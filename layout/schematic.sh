#!/bin/sh
# Schematic of the drawn core for LVS, without the estimated wire loads

set -e
out=${1:-build/layout/core.sp}
mkdir -p "$(dirname "$out")"

# Join the core's circuits and drop every cparasitic
echo "schematic: $out"
{
    echo "* core with its subcircuits, wire loads dropped for the drawn core"
    for block in gm_cell gm_cmfb cap_bank integrator limiter comparator core; do
        grep -v -i ' cparasitic ' circuits/$block.sp
    done
} > "$out"
echo "schematic: $(grep -c . "$out") lines"
