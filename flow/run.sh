#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export TMPDIR=/tmp
work=$root/build/flow
out=${SIGNOFF_DIR:-$work/run}
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)

# FLOW
# Every run starts from an empty work folder, so that no stage comes from an older run.
rm -rf "$work"
mkdir -p "$work" "$out"
cd "$work"
if ! /usr/bin/time -v -o "$out/flow_time.txt" "${orfs[@]}" > "$out/flow.log" 2>&1; then
  tail -n 40 "$out/flow.log" >&2
  echo "flow: the flow stopped, see $out/flow.log" >&2
  exit 1
fi

# TIMING AT EACH CORNER ALONE
for corner in slow fast; do
  variable=${corner^^}_LIB_FILES
  liberty=$("${orfs[@]}" --no-print-directory "print-$variable" | sed -n "s/^$variable: //p")
  if [ ! -f "$liberty" ]; then
    echo "flow: no Liberty file for the $corner corner ($liberty)" >&2
    exit 1
  fi
  if ! DECODER_CORNER=$corner DECODER_LIBERTY=$liberty DECODER_SDC=$root/flow/decoder.sdc \
      DECODER_RESULTS=$work/results/sky130hd/decoder/base DECODER_REPORTS=$out \
      /usr/bin/time -v -o "$out/timing_$corner.time" \
      openroad -no_init -no_splash -exit "$root/flow/timing.tcl" > "$out/timing_$corner.log" 2>&1; then
    tail -n 20 "$out/timing_$corner.log" >&2
    echo "flow: timing at $corner stopped, see $out/timing_$corner.log" >&2
    exit 1
  fi
done

# FIGURES
python3 "$root/flow/figures.py" "$work" "$out"
