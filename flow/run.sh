#!/bin/sh
set -eu
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow folder}"
: "${PDK_ROOT:=/opt/pdk}"

work=${SIGNOFF_DIR:-build}/flow
results=$work/results/sky130hd/lamwell_cal/base
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rules=$PDK_ROOT/sky130A/libs.tech/openlane
began=$(date +%s)

# yosys-abc hangs under a long TMPDIR
export TMPDIR=/tmp

rm -rf "$work"
mkdir -p "$work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/config.mk WORK_HOME="$work" NUM_CORES=1 \
    PDK_ROOT="$PDK_ROOT" > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log"
  echo "flow: the stock flow failed, see $work/flow.log" >&2
  exit 1
fi

# timing, one corner a session
for corner in slow fast; do
  case $corner in
    slow) lib=ss_n40C_1v60; rc=max ;;
    fast) lib=ff_100C_1v65; rc=min ;;
  esac
  FLOW_CORNER=$corner \
  FLOW_LIBERTY=$liberty/sky130_fd_sc_hd__$lib.lib \
  FLOW_RC_RULES=$rules/rules.openrcx.sky130A.$rc.calibre \
  FLOW_ODB=$results/6_final.odb \
  FLOW_SDC=flow/lamwell_cal.sdc \
  FLOW_SPEF=$work/6_final_$corner.spef \
  FLOW_REPORT=$work/timing_$corner.rpt \
    openroad -no_init -exit scripts/flow_timing.tcl > "$work/timing_$corner.log" 2>&1 || {
      tail -n 20 "$work/timing_$corner.log"
      echo "flow: timing at $corner failed" >&2
      exit 1
    }
done

# routing checks on the finished layout
FLOW_ODB=$results/6_final.odb \
FLOW_DRC_REPORT=$work/drc.rpt \
FLOW_ANTENNA_REPORT=$work/antenna.rpt \
  openroad -no_init -exit scripts/flow_drc.tcl > "$work/drc.log" 2>&1 || {
    tail -n 20 "$work/drc.log"
    echo "flow: routing checks failed" >&2
    exit 1
  }

python3 scripts/flow_figures.py \
  --timing slow="$work/timing_slow.rpt" --timing fast="$work/timing_fast.rpt" \
  --drc "$work/drc.rpt" --antenna "$work/antenna.rpt"
echo "flow_minutes = $(awk -v s="$(( $(date +%s) - began ))" 'BEGIN { printf "%.1f", s / 60 }')"
