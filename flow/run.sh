#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
: "${FLOW_HOME:?FLOW_HOME is not set}" "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in make yosys openroad klayout python3; do
    command -v "$tool" > /dev/null || { echo "run.sh: $tool not found" >&2; exit 1; }
done

# flow
# yosys's abc hangs under a long TMPDIR when TERM is unset, as in CI.
export TMPDIR=/tmp
export NUM_CORES=${NUM_CORES:-$(nproc)}
mkdir -p "$work"
cd "$work"
work=$(pwd)
rm -rf logs objects reports results flow.log slack.tcl slack_*.log checks_*.txt
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" > flow.log 2>&1; then
    tail -n 30 flow.log >&2
    echo "run.sh: the flow failed, see $work/flow.log" >&2
    exit 1
fi
results=$work/results/ihp-sg13g2/ook_sequencer/base

# routing violations
violations=$(python3 - logs/ihp-sg13g2/ook_sequencer/base/5_2_route.json <<'PY'
import json, sys
count = json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]
if not isinstance(count, int) or count < 0:
    sys.exit(f"unreadable violation count {count!r}")
print(count)
PY
)

# slack at each corner alone
cat > slack.tcl <<'TCL'
read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef
check_setup -verbose > $::env(CHECKS)
puts "setup [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold [sta::format_time [sta::worst_slack_cmd min] 4]"
TCL
declare -A slack
lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
for corner in slow fast; do
    case $corner in
        slow) name=slow_1p08V_125C ;;
        fast) name=fast_1p32V_m40C ;;
    esac
    CORNER_LIB=$lib/sg13g2_stdcell_$name.lib RESULTS=$results SDC=$root/flow/constraint.sdc CHECKS=checks_$corner.txt \
        openroad -no_init -no_splash -exit slack.tcl > "slack_$corner.log" 2>&1 \
        || { cat "slack_$corner.log" >&2; exit 1; }
    if [ -s "checks_$corner.txt" ]; then
        cat "checks_$corner.txt" >&2
        echo "run.sh: check_setup is not clean at the $corner corner" >&2
        exit 1
    fi
    worst=$(awk '
        /^(setup|hold) -?[0-9]+\.[0-9]+$/ { seen[$1] = 1; if (!("slack" in low) || $2 + 0 < low["slack"]) low["slack"] = $2 + 0 }
        END { if (seen["setup"] && seen["hold"]) printf "%.4f\n", low["slack"]; else exit 1 }
    ' "slack_$corner.log") || { cat "slack_$corner.log" >&2; echo "run.sh: no slack read at the $corner corner" >&2; exit 1; }
    slack[$corner]=$worst
done

echo "route_violations = $violations"
echo "slack_slow_ns = ${slack[slow]}"
echo "slack_fast_ns = ${slack[fast]}"
