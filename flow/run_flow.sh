#!/bin/sh
# agc_ctrl through the stock ORFS flow on ihp-sg13g2, then its route and timing figures
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
orfs=$work/orfs
platform=${FLOW_HOME:?FLOW_HOME is not set}/platforms/ihp-sg13g2

fail() {
	echo "error: run_flow.sh: $*" >&2
	exit 1
}

# fresh flow folder
# Make would take a previous run's results as up to date after a change to the
# configuration, so every run starts from an empty folder.
rm -rf "$orfs" "$work/slack.txt"
mkdir -p "$orfs"

# Yosys's abc can hang under a long TMPDIR.
export TMPDIR=/tmp

# flow, through detailed route and the final report
# Its log stays in the work folder because lines such as "Number of violations = 0"
# would read as figures.
echo "flow: ORFS on ihp-sg13g2 at 2 cores, log in $work/flow.log" >&2
/usr/bin/time -p -o "$work/flow.time" \
	make -C "$orfs" -f "$FLOW_HOME/Makefile" \
	DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" \
	NUM_CORES=2 finish >"$work/flow.log" 2>&1 ||
	{ tail -n 20 "$work/flow.log" >&2; fail "the flow failed"; }

wall=$(awk '$1 == "real" { print $2 }' "$work/flow.time")
cpu=$(awk '$1 == "user" || $1 == "sys" { sum += $2 } END { print sum }' "$work/flow.time")
echo "flow: ${wall} s wall, ${cpu} s CPU" >&2

# slack at each corner on the routed design
RESULTS=$orfs/results/ihp-sg13g2/agc_ctrl/base \
	SDC=$root/flow/agc_ctrl.sdc \
	SLOW_LIB=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
	FAST_LIB=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib \
	SLACK_FILE=$work/slack.txt \
	openroad -no_init -no_splash -exit "$root/flow/slack.tcl" >"$work/slack.log" 2>&1 ||
	{ tail -n 20 "$work/slack.log" >&2; fail "the slack script failed"; }
sed 's/^/flow: /' "$work/slack.txt" >&2

cd "$root"
python3 -m measure.post_ctrl_flow "$work"
