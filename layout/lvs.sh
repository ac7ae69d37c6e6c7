#!/bin/sh
# netgen LVS of the drawn core against its schematic, outside signoff

set -e
out=build/layout
cell=${1:-core}
setup=$PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl

# Drop the dummies, every pin on one rail, as signoff's LVS does
echo "lvs: $cell"
awk '!(/^X[0-9]* / && /sg13_lv_[np]mos/) { print; next }
    { rail = 0; for (i = 2; i <= 5; i++) if ($i == "VSS" || $i == "VDD") rail++; if (rail < 4 || $2 != $3 || $2 != $4) print }' \
    $out/$cell.lvs.spice > $out/$cell.layout.spice

# Compare the extracted netlist with the schematic that make layout gathers, comments cut
sed 's/ [;$] .*//' $out/core.sp > $out/core.netgen.sp
netgen -batch lvs "$out/$cell.layout.spice" "$out/core.netgen.sp $cell" \
    "$setup" $out/$cell.lvs.report > $out/lvs.log 2>&1 || true
grep -E "Netlists match|Netlists do not match|Cell pin lists|Final result|Top level cell failed" $out/$cell.lvs.report | tail -5
