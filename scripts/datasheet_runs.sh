#!/usr/bin/env bash
# ==========================================================================
# datasheet_runs.sh : datasheet benches at three corners, with a summary
# ==========================================================================
set -euo pipefail

if [ $# -ne 1 ] || [ -z "$1" ]; then
  echo "usage: scripts/datasheet_runs.sh OUT_FOLDER" >&2
  exit 2
fi

out=$1
config=benches/datasheet/datasheet.toml
corners=typical,slow,fast
jobs=${DATASHEET_JOBS:-2}
signoff=${SIGNOFF:-signoff}
benches=(bias_sweep settle integration_start low_shunt full_well)

command -v "$signoff" >/dev/null || { echo "datasheet_runs.sh: $signoff is not installed" >&2; exit 1; }
test -f "$config" || { echo "datasheet_runs.sh: no $config, run from the project's root" >&2; exit 1; }
mkdir -p "$out"
rm -f "$out/summary.txt"

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# A missed case is a result to record, so every bench runs and keeps its
# exit status, and the script fails at the end.
failed=0
for bench in "${benches[@]}"; do
  status=0
  "$signoff" sim "$config" "$bench" --corner "$corners" --samples 0 -j "$jobs" \
    --out "$out/$bench" > "$out/$bench.txt" 2>&1 || status=$?
  echo "$bench: signoff sim exit status $status" >> "$out/$bench.txt"
  if [ "$status" -ne 0 ]; then
    failed=1
  fi
done

# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

# signoff sim shortens a long list of figures, so every figure line and
# every message of the decks and posts is copied from the run logs as well.
{
  echo "Datasheet runs of $config at $corners"
  for bench in "${benches[@]}"; do
    echo
    echo "== $bench"
    cat "$out/$bench.txt"
    for corner in ${corners//,/ }; do
      folder=$out/$bench/spec/$bench/$corner
      echo "-- $bench at $corner"
      if [ ! -d "$folder" ]; then
        echo "no run folder $folder"
        continue
      fi
      for log in "$folder/run.log" "$folder/post.log"; do
        if [ -f "$log" ]; then
          grep -E '^[A-Za-z_][A-Za-z0-9_]* = |^[a-z_]+: |^measure\.py: ' "$log" || true
        fi
      done
    done
  done
  echo
  echo "wall time of the runs: $SECONDS s"
} > "$out/summary.txt"
cat "$out/summary.txt"

if [ "$failed" -ne 0 ]; then
  echo "datasheet_runs.sh: at least one bench failed, see $out/summary.txt" >&2
  exit 1
fi
