#!/usr/bin/env bash
# ==============================================================================
# crossings.sh    Shortest benches at the specification's crossings
# ==============================================================================

set -uo pipefail
cd "$(dirname "$0")/.."

CONFIG=sweeps/sweeps.toml
OUT=build/crossings
BENCHES="oscillation headroom bias_dc"

# Name, corner, supply and temperature. Every run sets both by --at, since
# the headroom row's own condition would otherwise put vdd at 1.14 V.
CROSSINGS=(
  "slow_hot           slow               1.14   125"
  "fast_cold          fast               1.26   -40"
  "fast_low_supply    fast               1.14   125"
  "slow_bcs_passives  slow_bcs_passives  1.14   -40"
  "fast_wcs_passives  fast_wcs_passives  1.26   125"
)

# signoff sim exits 0 when ngspice fails in a deck, so a run counts only when
# it printed figures and reported no error.
FIGURE='^[[:space:]]*[A-Za-z_][A-Za-z0-9_]* = [-+0-9.eE]+[[:space:]]*$'
FAILURE="Error:|ERROR|exited with|gave no value|no line 'name = number'"
TYPICAL_ONLY="^row oscillates_typical, not measured"

# ------------------------------------------------------------------------------
# One crossing
# ------------------------------------------------------------------------------

run_crossing() {
  local name=$1 corner=$2 vdd=$3 temp=$4 bench status log figures
  mkdir -p "$OUT/$name"
  for bench in $BENCHES; do
    log="$OUT/$name/$bench.log"
    figures="$OUT/$name/$bench.figures"
    signoff sim "$CONFIG" "$bench" --corner "$corner" --at "vdd=$vdd" --at "temp=$temp" \
      -j 1 --out "$OUT/$name/$bench" >"$log" 2>&1
    status=$?

    # Figures as the deck and its post script, or the command, printed them
    cat "$OUT/$name/$bench"/spec/"$bench"/*/run.log "$OUT/$name/$bench"/spec/"$bench"/*/post.log \
      "$OUT/$name/$bench"/spec/"$bench"/*/command.log \
      2>/dev/null | grep -E "$FIGURE" | sed -E 's/^[[:space:]]+//' >"$figures"
    # The oscillation bench runs code 8 at typical alone, so the row
    # oscillates_typical has no value at a crossing and is left out here.
    # signoff sim exits 1 for it too, which the check of its exit allows.
    if grep -v "$TYPICAL_ONLY" "$log" | grep -Eq "$FAILURE" || [ ! -s "$figures" ]; then
      echo "FAILED, see $log" >>"$figures"
    fi

    # Verdicts on the rows that the bench feeds. signoff sim exits 1 when one
    # is missed, which is a result here, not a failure of the run.
    grep '^row ' "$log" >>"$figures"
    if [ "$status" -ne 0 ] && ! grep -q -e '^row .*, missed' -e '^FAILED' -e "$TYPICAL_ONLY" "$figures"; then
      echo "FAILED, signoff sim exited $status, see $log" >>"$figures"
    fi
  done
}

# ------------------------------------------------------------------------------
# Runs, two crossings at a time
# ------------------------------------------------------------------------------

rm -rf "$OUT"
mkdir -p "$OUT"
for crossing in "${CROSSINGS[@]}"; do
  read -r name corner vdd temp <<<"$crossing"
  while [ "$(jobs -rp | wc -l)" -ge 2 ]; do
    wait -n
  done
  echo "crossings: $name ($corner at $vdd V and $temp C)"
  run_crossing "$name" "$corner" "$vdd" "$temp" &
done
wait

# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

for crossing in "${CROSSINGS[@]}"; do
  read -r name corner vdd temp <<<"$crossing"
  for bench in $BENCHES; do
    echo
    echo "== $name, $bench ($corner at $vdd V and $temp C)"
    cat "$OUT/$name/$bench.figures"
  done
done | tee "$OUT/summary.txt"
grep -q '^FAILED' "$OUT/summary.txt" && exit 1
exit 0
