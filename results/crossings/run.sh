#!/usr/bin/env bash
# each block's shortest bench once at each crossing; writes results/crossings/results.txt
set -euo pipefail
cd "$(dirname "$0")/../.."

out=results/crossings/results.txt
echo "# written by results/crossings/run.sh (make crossings)" > "$out"
for corner in fast_1p08V_85C slow_bcs_1p08V_m40C fast_wcs_1p32V_m40C; do
  for bench in pulse bank stability idle; do
    echo "$ signoff sim results/crossings/crossings.toml $bench --corner $corner --samples 0" >> "$out"
    signoff sim results/crossings/crossings.toml "$bench" --corner "$corner" --samples 0 2>&1 \
      | grep -E "^$bench $corner" >> "$out" || echo "$bench $corner: no figures" >> "$out"
  done
done
