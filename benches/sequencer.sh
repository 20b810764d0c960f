#!/usr/bin/env bash
# ============================================================================
# sequencer.sh  Sequencer testbench and reset test in Icarus
# ============================================================================
#
# Usage: benches/sequencer.sh [gate]
#   With "gate" the synthesised netlist build/spice/sequencer.v is simulated
#   with the kit's cell models in place of the RTL.

set -u

root=$(cd "$(dirname "$0")/.." && pwd)
if [ -n "${SIGNOFF_DIR:-}" ]; then
  work=$SIGNOFF_DIR
  mkdir -p "$work"
else
  work=$(mktemp -d)
  trap 'rm -rf "$work"' EXIT
fi
mode=${1:-rtl}

die() {
  echo "sequencer.sh: $*" >&2
  exit 1
}

# ----------------------------------------------------------------------------
# Design sources
# ----------------------------------------------------------------------------

case $mode in
  rtl)
    design=("$root/rtl/sequencer.sv")
    defines=()
    ;;
  gate)
    models=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
    netlist=$root/build/spice/sequencer.v
    [ -f "$netlist" ] || die "missing $netlist (make build/spice/sequencer.v)"
    [ -f "$models/sg13g2_stdcell.v" ] || die "missing kit cell models in $models"

    # The kit models drive their delayed_ pins only from specify blocks,
    # which Icarus cannot parse, so a copy without them is made here.
    awk '
      /^[ \t]*specify/ { skip = 1 }
      skip && /endspecify/ { skip = 0; next }
      skip { next }
      /^[ \t]*wire[ \t]+delayed_/ {
        print
        list = $0
        sub(/^[ \t]*wire[ \t]+/, "", list)
        sub(/;.*/, "", list)
        count = split(list, names, /[ \t]*,[ \t]*/)
        for (i = 1; i <= count; i++) {
          pin = names[i]
          sub(/^delayed_/, "", pin)
          printf "\tassign %s = %s;\n", names[i], pin
        }
        next
      }
      { print }
    ' "$models/sg13g2_stdcell.v" > "$work/sg13g2_cells.v" || die "cannot copy the cell models"
    design=("$netlist" "$work/sg13g2_cells.v" "$models/sg13g2_udp.v")
    defines=(-DGATE)
    ;;
  *)
    die "unknown mode $mode (rtl or gate)"
    ;;
esac

# ----------------------------------------------------------------------------
# Build and run
# ----------------------------------------------------------------------------

run_bench() {
  local name=$1 figure=$2
  local log=$work/${name}_$mode.log
  iverilog -g2012 "${defines[@]}" -o "$work/${name}_$mode.vvp" \
      "$root/tests/$name.sv" "${design[@]}" > "$work/${name}_$mode.build.log" 2>&1 \
    || { cat "$work/${name}_$mode.build.log" >&2; die "$name does not build"; }
  vvp -n "$work/${name}_$mode.vvp" > "$log" 2>&1 || die "$name did not run (see $log)"
  grep -q '\$finish called' "$log" || die "$name stopped early (see $log)"
  local value
  value=$(sed -n "s/^$figure = \([0-9][0-9]*\)\$/\1/p" "$log" | tail -n 1)
  [ -n "$value" ] || die "no '$figure' line in $log"
  grep '^FAIL\|^UNKNOWN' "$log" | head -n 20 >&2
  echo "$figure = $value"
}

run_bench sequencer_tb       failures
run_bench sequencer_reset_tb reset_unknowns
