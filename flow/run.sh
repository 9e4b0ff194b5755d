#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)
work="$root/build/flow"
python=${PYTHON_EXE:-python3}
drc_deck="${PDK_ROOT:-}/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"

for tool in openroad yosys klayout; do
  command -v "$tool" >/dev/null || { echo "error: $tool is not installed"; exit 1; }
done
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "error: FLOW_HOME does not hold ORFS"; exit 1; }
[ -f "$drc_deck" ] || { echo "error: no KLayout DRC of the PDK at $drc_deck"; exit 1; }

rm -rf "$work"
mkdir -p "$work/drc"
start=$(date +%s)

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" PROJECT_ROOT="$root" WORK_HOME="$work" \
  NUM_CORES="${FLOW_CORES:-2}" finish > "$work/flow.log" 2>&1 || {
  tail -40 "$work/flow.log"
  echo "error: the flow stopped, see build/flow/flow.log"
  exit 1
}

# the PDK's full deck, on one thread, with the chip-level density rules left out
# It exits 1 on violations too, so only a missing report counts as a failed run.
gds="$work/results/ihp-sg13g2/sdm_ctrl/base/6_final.gds"
report="$work/drc/6_final_sdm_ctrl_full.lyrdb"
"$python" "$drc_deck" --path="$gds" --topcell=sdm_ctrl --run_dir="$work/drc" --mp=1 --no_density \
  > "$work/drc/drc.log" 2>&1 || true
[ -f "$report" ] || {
  tail -20 "$work/drc/drc.log"
  echo "error: the DRC run left no report, see build/flow/drc/drc.log"
  exit 1
}

echo "flow and DRC took $(( $(date +%s) - start )) s"
python3 -m nosdm.flowreport "$work" "$report"
