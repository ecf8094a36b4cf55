#!/usr/bin/env bash
# Schematic pictures
set -euo pipefail

# Render each named cell to doc/CELL_schematic.png through xschem's SVG
cd "$(dirname "$0")/.."
rc=$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc
work=build/schematic_png
mkdir -p "$work"
if command -v magick > /dev/null; then
    convert=magick
elif command -v convert > /dev/null; then
    convert=convert
else
    echo "ImageMagick is missing" >&2
    exit 1
fi
for cell in "$@"; do
    echo "drawing $cell"
    xschem -q -x --rcfile "$rc" --svg --plotfile "$work/$cell.svg" "cells/$cell.sch" > "$work/$cell.log" 2>&1
    [ -s "$work/$cell.svg" ] || { echo "xschem wrote no picture of $cell, see $work/$cell.log" >&2; exit 1; }

    # Draw on white with dark lines, in a font that ImageMagick has, part by part
    rm -f "$work/$cell".part.*
    python3 scripts/schematic_svg.py "$work/$cell.svg" "$work/$cell.part"
    for part in "$work/$cell".part.*.svg; do
        "$convert" -background none -depth 8 "$part" "${part%.svg}.png"
    done
    "$convert" "$work/$cell".part.*.png -background white -flatten -trim +repage -resize '4000x2400>' -colors 16 \
        "doc/${cell}_schematic.png"
done
