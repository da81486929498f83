#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build}/orfs

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# FRESH RUN
rm -rf "$work"
mkdir -p "$work"
work=$(cd "$work" && pwd)
cd "$work"

# STOCK FLOW
# make runs from the work folder, so nothing that OpenROAD writes beside itself lands in FLOW_HOME.
started=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    FLOW_HOME="$FLOW_HOME" WORK_HOME="$work" NUM_CORES=2 finish >flow.log 2>&1; then
  tail -n 40 flow.log >&2
  echo "openroad.sh: the flow failed, see $work/flow.log" >&2
  exit 1
fi
echo "openroad.sh: flow finished in $(( $(date +%s) - started )) s" >&2

# FIGURES
cd "$root"
python3 -m post.flow "$work"
