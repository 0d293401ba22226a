#!/usr/bin/env bash
# the pulse bench at each process corner's own trim row, at 1.08 and 1.32 V and at -40 and 85 C; writes
# results/crossings/fixed_rows.txt and exits non-zero when any run ends without figures
set -euo pipefail
cd "$(dirname "$0")/../.."

config=results/crossings/crossings.toml
out=results/crossings/fixed_rows.txt
mapfile -t corners < <(sed -n 's/^name = "\(.*_row[0-9]_.*\)"$/\1/p' "$config")
[ "${#corners[@]}" -eq 16 ] || { echo "fixed_rows.sh: expected 16 corners in $config, found ${#corners[@]}" >&2; exit 1; }

run_folder() { echo "build/signoff/fixed_rows.$1"; }
command_line() { echo "signoff sim $config pulse --corner $1 --samples 0 --out $(run_folder "$1")"; }

# eight runs at a time, each ngspice on one thread
mkdir -p build/signoff
printf '%s\n' "${corners[@]}" | xargs -P 8 -I{} sh -c "$(command_line '{}') > $(run_folder '{}').log 2>&1; echo \$? > $(run_folder '{}').status"

missing=0
{
  echo "# written by results/crossings/fixed_rows.sh (make crossings)"
  for corner in "${corners[@]}"; do
    echo "\$ $(command_line "$corner")"
    if ! grep -E "^pulse $corner: \w+=" "$(run_folder "$corner").log"; then
      missing=1
      grep -E "^pulse $corner: " "$(run_folder "$corner").log" || echo "pulse $corner: signoff printed no result line"
    fi
  done
} > "$out"
exit $missing
