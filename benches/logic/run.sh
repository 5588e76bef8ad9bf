#!/usr/bin/env bash
# ==============================================================================
# run.sh : sequencer and trim testbenches and reset test in Icarus
# ==============================================================================
set -euo pipefail

out="${SIGNOFF_DIR:-build/seq/run}"
mkdir -p "$out"

fail() {
  echo "logic: $*" >&2
  exit 1
}

for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || fail "$tool is not installed"
done

# ------------------------------------------------------------------------------
# Compile and simulate
# ------------------------------------------------------------------------------

benches=(
  "sequencer_tb benches/logic/channel_model.sv benches/logic/sequencer_tb.sv"
  "trim_tb benches/logic/trim_tb.sv"
  "reset_tb benches/logic/reset_tb.sv"
)

for bench in "${benches[@]}"; do
  read -r top sources <<< "$bench"
  # shellcheck disable=SC2086
  iverilog -g2012 -Wall -s "$top" -o "$out/$top.vvp" rtl/*.sv $sources > "$out/$top.compile.log" 2>&1 \
    || { cat "$out/$top.compile.log" >&2; fail "$top does not compile"; }
  vvp -n "$out/$top.vvp" > "$out/$top.log" 2>&1 \
    || { tail -n 20 "$out/$top.log" >&2; fail "$top stopped with an error"; }
  grep -E '^(FAIL|UNKNOWN|channel:|reset test:)' "$out/$top.log" >&2 || true
done

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# Each figure must appear exactly once in each log, so a bench cut short
# fails the row. The testbenches' counts are added up.
figure() {
  local name=$1 total=0 log lines
  shift
  for log in "$@"; do
    lines=$(grep -E "^$name = [0-9]+\$" "$log" || true)
    [ "$(printf '%s' "$lines" | grep -c .)" -eq 1 ] || fail "$log has no single '$name = N' line"
    total=$((total + ${lines##* }))
  done
  echo "$name = $total"
}

figure failures        "$out/sequencer_tb.log" "$out/trim_tb.log"
figure checks          "$out/sequencer_tb.log" "$out/trim_tb.log"
figure unknown_outputs "$out/reset_tb.log"
