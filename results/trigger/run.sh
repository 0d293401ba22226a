#!/usr/bin/env bash
# the trigger bench at the four corners with bank code 3, where TOSC is longest; writes
# results/trigger/results.txt and exits non-zero when any corner ends without figures or its measure fails
set -euo pipefail
cd "$(dirname "$0")/../.."

corners=(typ_1p20V_27C slow_1p08V_85C slow_1p08V_m40C fast_1p32V_m40C)
work=build/trigger
out=results/trigger/results.txt
mkdir -p "$work"

# the bench with code 3 after the trim row, and a configuration that runs it in place of the trigger bench
sed 's|^\.include trim\.spice$|.include ../../benches/trim.spice\n.param bank_code = 3|; s|\.\./netlist/|../../netlist/|; s|^\.include harness\.inc$|.include ../../benches/harness.inc|' \
  benches/trigger.sp > "$work/trigger_code3.sp"
grep -q '^\.param bank_code = 3$' "$work/trigger_code3.sp" || { echo "run.sh: could not set code 3 in the trigger bench" >&2; exit 1; }
sed "s|deck = \"benches/trigger.sp\"|deck = \"$work/trigger_code3.sp\"|" signoff/pigeon_chirp.toml > "$work/trigger.toml"
grep -q "$work/trigger_code3.sp" "$work/trigger.toml" || { echo "run.sh: the configuration has no trigger bench to replace" >&2; exit 1; }

# the four corners side by side, each ngspice on one thread
command_line() { echo "signoff sim $work/trigger.toml trigger --corner $1 --samples 0 --out $work/$1"; }
for corner in "${corners[@]}"; do
  $(command_line "$corner") > "$work/$corner.log" 2>&1 &
done
wait

status=0
{
  echo "# written by results/trigger/run.sh"
  for corner in "${corners[@]}"; do
    echo "\$ $(command_line "$corner")"
    log=$work/$corner.log
    post=$work/$corner/spec/trigger/$corner/post.log
    if [ -f "$post" ] && grep -q ' = ' "$post"; then
      cat "$post"
    else
      status=1
    fi
    grep -E "^trigger $corner: " "$log" || { echo "trigger $corner: signoff printed no result line"; status=1; }
    ! grep -q -E "^trigger $corner: .*exited with" "$log" || status=1
  done
} > "$out"
exit $status
