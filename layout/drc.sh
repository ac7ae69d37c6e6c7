#!/bin/sh
# KLayout DRC of one drawn cell

set -e
gds=$1
cell=$2
run=build/layout/drc/$cell
deck=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
python=${PYTHON_EXE:-python3}

# Run the kit's deck on one thread
echo "drc: $cell from $gds"
test -f "$gds"
rm -rf "$run"
mkdir -p "$run"
"$python" "$deck" --path="$gds" --topcell="$cell" --run_dir="$run" --mp=1 --no_density --run_mode=deep > "$run/drc.log" 2>&1 || true

# Count the markers per rule
if ! ls "$run"/*.lyrdb > /dev/null 2>&1; then
    echo "drc: $cell no report, see $run/drc.log"
    exit 1
fi
"$python" - "$run" "$cell" <<'PY'
import glob, sys
import klayout.rdb as rdb
run, cell = sys.argv[1], sys.argv[2]
total = 0
counts = {}
for path in glob.glob(f"{run}/*.lyrdb"):
    db = rdb.ReportDatabase("")
    db.load(path)
    for category in db.each_category():
        if category.num_items():
            counts[category.name()] = counts.get(category.name(), 0) + category.num_items()
for rule, count in sorted(counts.items()):
    print(f"drc: {cell} {rule} {count}")
    total += count
print(f"drc: {cell} errors = {total}")
PY
