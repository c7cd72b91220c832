set -eu

: "${FLOW_HOME:?is not set}"
: "${PDK_ROOT:?is not set}"

root=$(pwd)
work=${1:-${SIGNOFF_DIR:-}}
if [ -z "$work" ]; then
  echo "usage: sh flow/sequencer_flow.sh DIRECTORY, or set SIGNOFF_DIR" >&2
  exit 2
fi
mkdir -p "$work"
work=$(cd "$work" && pwd)
cd "$work"
rm -rf results logs objects reports flow.log

# Yosys's abc can hang with no terminal and a long TMPDIR, so temporary files go to /tmp.
export TMPDIR=/tmp

orfs() {
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="${FLOW_CORES:-3}" "$@" >> flow.log 2>&1
}

fail() {
  echo "sequencer flow: $1 failed, see $work/flow.log" >&2
  tail -n 40 flow.log >&2
  exit 1
}

# synthesis to the final layout, then the layout's DRC
orfs finish || fail "make finish"
orfs drc || fail "make drc"

# figures from the routed layout and the flow's reports
orfs run RUN_SCRIPT="$root/flow/figures.tcl" RUN_LOG_NAME_STEM=7_figures || fail "the figures script"
figures=$(grep -E '^(setup_slack_ns|hold_slack_ns|violations) = -?[0-9]+(\.[0-9]+)?$' \
  logs/sky130hd/sequencer/base/7_figures.log || true)
for name in setup_slack_ns hold_slack_ns violations; do
  if [ "$(printf '%s\n' "$figures" | grep -c "^$name = ")" != 1 ]; then
    fail "reading $name"
  fi
done
printf '%s\n' "$figures"
