#!/bin/sh
set -eu

fail() {
  echo "flow: $*" >&2
  exit 1
}

[ -f logic/gain_ctrl.sv ] || fail "run from the project root"

FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export FLOW_HOME
[ -f "$FLOW_HOME/Makefile" ] || fail "no OpenROAD-flow-scripts Makefile under FLOW_HOME=$FLOW_HOME"

# abc in yosys hangs with a long TMPDIR where TERM is unset or dumb
TMPDIR=/tmp
export TMPDIR

root=$(pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/gain_ctrl/base
reports=$work/reports/ihp-sg13g2/gain_ctrl/base
logs=$work/logs/ihp-sg13g2/gain_ctrl/base
figures=$work/figures
liberty=$FLOW_HOME/platforms/ihp-sg13g2/lib

# flow
rm -rf "$work"
mkdir -p "$work" "$figures"
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/logic/flow/config.mk" WORK_HOME="$work") >"$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" >&2
  fail "the flow failed, see build/flow/flow.log"
fi

for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.gds"; do
  [ -s "$file" ] || fail "the flow left no ${file#"$root"/}"
done

# one openroad session for each Liberty corner
for corner in slow fast; do
  case $corner in
    slow) library=$liberty/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) library=$liberty/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  if ! FIGURES_CORNER=$corner FIGURES_LIBERTY=$library FIGURES_ODB=$results/6_final.odb \
      FIGURES_SPEF=$results/6_final.spef FIGURES_SDC=$root/logic/flow/constraint.sdc \
      FIGURES_DIR=$figures "${OPENROAD_EXE:-openroad}" -exit -no_init -no_splash -threads 2 logic/flow/figures.tcl \
      >"$figures/$corner.log" 2>&1; then
    tail -n 20 "$figures/$corner.log" >&2
    fail "timing at the $corner corner failed, see build/flow/figures/$corner.log"
  fi
done

python3 logic/flow_figures.py "$figures" "$reports/5_route_drc.rpt" "$logs/5_2_route.log"
