#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
rtl=${MICSKEW_RTL:-$root/rtl}
log=$work/flow.log

fail() {
  echo "flow failed: $*" >&2
  exit 1
}

# TOOLS AND INPUTS
for tool in make yosys openroad python3; do
  command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done
[[ -n "${FLOW_HOME:-}" && -f "$FLOW_HOME/Makefile" ]] || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"
compgen -G "$rtl/*.sv" > /dev/null || fail "no SystemVerilog in $rtl"

# nproc follows OMP_NUM_THREADS, which is 1 under signoff for the simulators.
cores=$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
(( cores > 4 )) && cores=4

# Every run starts from an empty work area, because the stock Makefile does not see changes to config.mk.
mkdir -p "$work"
rm -rf "$work"/{logs,objects,reports,results} "$work"/sta_*.rpt "$log"

orfs=(make -C "$FLOW_HOME" --no-print-directory
  DESIGN_CONFIG="$root/flow/config.mk"
  WORK_HOME="$work"
  NUM_CORES="$cores"
  MICSKEW_RTL="$rtl"
  MICSKEW_FLOW="$root/flow")
export MICSKEW_SDC=$root/flow/constraint.sdc

library() {
  "${orfs[@]}" -s "print-$1" | sed -n "s/^$1: //p"
}

# Each timing session loads one corner, with the routed SPEF or, without it, placement estimates.
timing() {
  local corner=$1 libs
  case $corner in
    slow) libs=$(library WC_NLDM_LIB_FILES) ;;
    fast) libs=$(library BC_NLDM_LIB_FILES) ;;
    typical) libs=$(library TC_NLDM_LIB_FILES) ;;
  esac
  [[ -n "$libs" ]] || fail "no Liberty files for the $corner corner"
  MICSKEW_CORNER=$corner MICSKEW_LIBS=$libs MICSKEW_REPORT=$work/sta_$2.rpt \
    openroad -no_init -no_splash -exit "$root/flow/report.tcl" > "$work/sta_$2.log" 2>&1 \
    || fail "timing at the $corner corner stopped, see $work/sta_$2.log"
}

results=$work/results/asap7/micskew/base
export MICSKEW_RC=$FLOW_HOME/platforms/asap7/setRC.tcl

# STOCK FLOW THROUGH THE CLOCK TREE
start=$SECONDS
if ! "${orfs[@]}" cts > "$log" 2>&1; then
  tail -n 30 "$log" >&2
  fail "the stock flow stopped, see $log"
fi

# Routing is three quarters of the flow's time, so a netlist that already fails setup at the slow
# library after the clock tree is not routed.
MICSKEW_ODB=$results/4_cts.odb MICSKEW_SPEF= timing slow cts_slow
# The stopped flow prints the placement estimate as its setup figure and no other figure, so the
# setup row fails on its value and the other rows fail unmeasured.
gate=0
python3 "$root/flow/figures.py" gate --slow "$work/sta_cts_slow.rpt" || gate=$?
case $gate in
  0) ;;
  3) echo "flow stopped: setup slack is negative after the clock tree, so the netlist was not routed (see $work/sta_cts_slow.rpt)" >&2
     exit 0 ;;
  *) fail "the timing report after the clock tree is unreadable, see $work/sta_cts_slow.rpt" ;;
esac

# STOCK FLOW THROUGH ROUTE
if ! "${orfs[@]}" finish >> "$log" 2>&1; then
  tail -n 30 "$log" >&2
  fail "the stock flow stopped, see $log"
fi
echo "stock flow took $((SECONDS - start)) s on $cores cores" >&2

route_log=$work/logs/asap7/micskew/base/5_2_route.log
for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.gds" "$route_log"; do
  [[ -s "$file" ]] || fail "$file is missing"
done

# SIGN-OFF TIMING
export MICSKEW_ODB=$results/6_final.odb
export MICSKEW_SPEF=$results/6_final.spef
for corner in slow fast typical; do
  timing $corner $corner
done

# FIGURES
python3 "$root/flow/figures.py" \
  --route-log "$route_log" \
  --slow "$work/sta_slow.rpt" --fast "$work/sta_fast.rpt" --typical "$work/sta_typical.rpt"
