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
benches=(bias_sweep settle integration_start low_shunt full_well trim_sweep)
reset_code=16

# DATASHEET_SCHEMATIC=1 runs the schematic of the core in place of its
# extracted layout, for as long as the drawn core does not match.
sim_options=(--samples 0 -j "$jobs")
source_name="extracted core"
if [ "${DATASHEET_SCHEMATIC:-0}" = 1 ]; then
  sim_options+=(--schematic)
  source_name="schematic"
fi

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
  "$signoff" sim "$config" "$bench" --corner "$corners" "${sim_options[@]}" \
    --out "$out/$bench" > "$out/$bench.txt" 2>&1 || status=$?
  echo "$bench: signoff sim exit status $status" >> "$out/$bench.txt"
  if [ "$status" -ne 0 ]; then
    failed=1
  fi
done

# ------------------------------------------------------------------------------
# Trimmed low-shunt case
# ------------------------------------------------------------------------------

# The trim search of the sign-off finds each corner's code at 27 C, 3.3 V and
# 50 nA, and the low-shunt case runs at that code and at the reset code.
mkdir -p "$out/trim_search" "$out/trimmed_shunt"
for corner in ${corners//,/ }; do
  status=0
  "$signoff" sim signoff/channel.toml trim --corner "$corner" "${sim_options[@]}" \
    --out "$out/trim_search/$corner" > "$out/trim_search/$corner.txt" 2>&1 || status=$?
  echo "trim search: signoff sim exit status $status" >> "$out/trim_search/$corner.txt"
  log=$out/trim_search/$corner/spec/trim/$corner/command.log
  found=$(grep -E '^trim_code = [0-9]+$' "$log" 2>/dev/null || true)
  if [ "$status" -ne 0 ] || [ "$(printf '%s' "$found" | grep -c .)" -ne 1 ]; then
    echo "trim search at $corner gave no single trim code, see $log" >> "$out/trim_search/$corner.txt"
    failed=1
    continue
  fi
  code=${found#trim_code = }
  codes=$reset_code
  if [ "$code" -ne "$reset_code" ]; then
    codes=$reset_code,$code
  fi

  status=0
  "$signoff" sim "$config" trimmed_shunt --corner "$corner" "${sim_options[@]}" --at "trim_code=$codes" \
    --out "$out/trimmed_shunt/$corner" > "$out/trimmed_shunt/$corner.txt" 2>&1 || status=$?
  echo "trimmed_shunt: trim code $code from the search, signoff sim exit status $status" \
    >> "$out/trimmed_shunt/$corner.txt"

  # every run must report the code it was given
  ran=$(cat "$out/trimmed_shunt/$corner"/spec/trimmed_shunt/*/run.log 2>/dev/null \
    | awk '/^shunt_[0-9]+k_code = /{printf "%d\n", $3 + 0.5}' | sort -un | paste -sd, - || true)
  asked=$(printf '%s\n' ${codes//,/ } | sort -un | paste -sd, -)
  if [ "$ran" != "$asked" ]; then
    echo "trimmed_shunt: ran at codes '$ran', asked for '$asked'" >> "$out/trimmed_shunt/$corner.txt"
    status=1
  fi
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
  echo "Datasheet runs of $config at $corners, $source_name"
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
  for corner in ${corners//,/ }; do
    echo
    echo "== trim search and trimmed_shunt at $corner"
    for text in "$out/trim_search/$corner.txt" "$out/trimmed_shunt/$corner.txt"; do
      if [ -f "$text" ]; then
        cat "$text"
      fi
    done
    log=$out/trim_search/$corner/spec/trim/$corner/command.log
    if [ -f "$log" ]; then
      grep -E '^[A-Za-z_][A-Za-z0-9_]* = |^[a-z_]+: |^note: ' "$log" || true
    fi
    for folder in "$out/trimmed_shunt/$corner/spec/trimmed_shunt/${corner}"_trim_code_*; do
      if [ -f "$folder/run.log" ]; then
        echo "-- trimmed_shunt at ${folder##*/}"
        grep -E '^[A-Za-z_][A-Za-z0-9_]* = |^[a-z_]+: ' "$folder/run.log" || true
      fi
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
