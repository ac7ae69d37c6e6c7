#!/bin/sh
# netgen LVS of the drawn integrator against its schematic

set -e
out=build/layout
setup=$PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl

# Gather the schematic with its subcircuits
echo "lvs: integrator"
cat circuits/gm_cell.sp circuits/gm_cmfb.sp circuits/cap_bank.sp circuits/integrator.sp > $out/integrator.schematic.spice

# Drop the dummies, every pin on VSS, as signoff's LVS does
awk '!(/^Xsg13_lv_[np]mos/ && NF > 2) { print; next } { for (i = 2; i < NF; i++) if ($i != "VSS") { print; next } }' \
    $out/integrator.lvs.spice > $out/integrator.layout.spice

# Compare the extracted netlist with it
netgen -batch lvs "$out/integrator.layout.spice integrator" "$out/integrator.schematic.spice integrator" \
    "$setup" $out/integrator.lvs.report -json > $out/lvs.log 2>&1 || true
grep -E "Netlists match|Netlists do not match|Cell pin lists|Final result|Device classes|Top level cell failed" $out/integrator.lvs.report | head -20
