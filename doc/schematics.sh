#!/usr/bin/env bash
# Writes doc/sch_CELL.png for every leaf cell from its xschem schematic.
# Needs xschem, rsvg-convert (Debian package librsvg2-bin) and ImageMagick;
# ImageMagick's own SVG reader gives up on xschem's nested styles, so it only trims.
set -euo pipefail
cd "$(dirname "$0")/.."
rc=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/xschem/xschemrc
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
mkdir -p "${HOME:-$work}/.xschem"

for sch in xschem/*.sch; do
    cell=$(basename "$sch" .sch)
    xschem -q -x --rcfile "$rc" --tcl 'set dark_colorscheme 0; set undo_type memory' \
        --svg --plotfile "$work/$cell.svg" "$sch" > "$work/$cell.log" 2>&1
    test -s "$work/$cell.svg" || { echo "schematics: no picture of $cell" >&2; exit 1; }
    rsvg-convert -w 3200 -b white "$work/$cell.svg" -o "$work/$cell.png"
    convert "$work/$cell.png" -trim +repage -bordercolor white -border 20 -colors 16 "PNG8:doc/sch_$cell.png"
    echo "doc/sch_$cell.png"
done
