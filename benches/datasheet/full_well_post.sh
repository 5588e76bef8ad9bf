#!/usr/bin/env bash
# ==========================================================================
# full_well_post.sh : full-well figures from the frame records
# ==========================================================================
set -euo pipefail

# Figures of measure.py keep their names, so each call's figures get a
# prefix for the current or the range that they belong to.
prefix() {
  sed -E "s/^([a-z_]+) = /$1\\1 = /"
}

# output step of each frame
for current in 5 100 220 260 300 350 400 450 500; do
  python3 scripts/measure.py frame "full_well_${current}na.dat" --within 0.1 | prefix "fullwell_${current}na_"
done

# end-point INL and charge from 5 nA up to each top current
records=(full_well_5na.dat full_well_100na.dat)
for top in 220 260 300 350 400 450 500; do
  records+=("full_well_${top}na.dat")
  python3 scripts/measure.py frames --within 0.1 "${records[@]}" | prefix "fullwell_to_${top}na_"
done
