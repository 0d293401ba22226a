#!/usr/bin/env bash
# the trigger bench, which runs with bank code 3, at the four corners; writes results/trigger/results.txt and
# exits non-zero when any corner ends without figures or its measure fails
set -euo pipefail
cd "$(dirname "$0")/../.."

corners=(typ_1p20V_27C slow_1p08V_85C slow_1p08V_m40C fast_1p32V_m40C)
out=results/trigger/results.txt
mkdir -p build/signoff

# the four corners side by side, each ngspice on one thread
run_folder() { echo "build/signoff/trigger.$1"; }
command_line() { echo "signoff sim signoff/pigeon_chirp.toml trigger --corner $1 --samples 0 --out $(run_folder "$1")"; }
for corner in "${corners[@]}"; do
  $(command_line "$corner") > "$(run_folder "$corner").log" 2>&1 &
done
wait

status=0
{
  echo "# written by results/trigger/run.sh"
  for corner in "${corners[@]}"; do
    echo "\$ $(command_line "$corner")"
    log=$(run_folder "$corner").log
    post=$(run_folder "$corner")/spec/trigger/$corner/post.log
    if [ -f "$post" ] && grep -q ' = ' "$post"; then cat "$post"; else status=1; fi
    grep -E "^trigger $corner: " "$log" || { echo "trigger $corner: signoff printed no result line"; status=1; }
    ! grep -q -E "^trigger $corner: .*exited with" "$log" || status=1
  done
} > "$out"
exit $status
