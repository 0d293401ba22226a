#!/usr/bin/env bash
# each block's shortest bench once at each crossing, the three crossings side by side; writes
# results/crossings/results.txt and exits non-zero when any bench ends without figures
set -euo pipefail
cd "$(dirname "$0")/../.."

config=results/crossings/crossings.toml
corners=(fast_1p08V_85C slow_bcs_1p08V_m40C fast_wcs_1p32V_m40C)
benches=(pulse bank stability idle)
out=results/crossings/results.txt

# every run in a folder of its own, since signoff empties its run folder first
run_folder() { echo "build/signoff/crossings.$1.$2"; }
command_line() { echo "signoff sim $config $2 --corner $1 --samples 0 --out $(run_folder "$1" "$2")"; }

# one crossing's benches one after another, each run's output and exit status beside its folder
crossing() {
  local corner=$1 bench run status
  for bench in "${benches[@]}"; do
    run=$(run_folder "$corner" "$bench")
    rm -f "$run.log" "$run.status"
    status=0
    $(command_line "$corner" "$bench") > "$run.log" 2>&1 || status=$?
    echo "$status" > "$run.status"
  done
}

mkdir -p build/signoff
jobs=()
for corner in "${corners[@]}"; do
  crossing "$corner" &
  jobs+=($!)
done
for job in "${jobs[@]}"; do
  wait "$job"
done

# the figures in a fixed order, each under its command line; a bench without figures keeps its reason
missing=0
{
  echo "# written by results/crossings/run.sh (make crossings)"
  for corner in "${corners[@]}"; do
    for bench in "${benches[@]}"; do
      run=$(run_folder "$corner" "$bench")
      status=$(cat "$run.status" 2>/dev/null || echo "none")
      echo "\$ $(command_line "$corner" "$bench")"
      if ! grep -E "^$bench $corner: \w+=" "$run.log"; then
        # signoff's own line for the bench gives the reason; failing that, its last line
        missing=1
        reason=$(grep -E "^$bench $corner: " "$run.log" 2>/dev/null | head -n 1 || true)
        reason=${reason#"$bench $corner: "}
        if [ -z "$reason" ]; then
          reason=$(grep -v -E '^\s*$' "$run.log" 2>/dev/null | tail -n 1 || true)
        fi
        echo "$bench $corner: no figures (signoff exit status $status): ${reason:-signoff printed nothing}"
      elif [ "$status" != 0 ]; then
        echo "$bench $corner: signoff exit status $status"
      fi
    done
  done
} > "$out"
exit "$missing"
