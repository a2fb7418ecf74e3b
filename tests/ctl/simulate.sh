#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# simulate.sh  Controller testbench on the RTL or the final netlist
# ----------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/../.."

view=${1:?give rtl or gates}
folder=${SIGNOFF_DIR:-build/ctl_sim}
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
netlist=build/ctl/results/sky130hd/pura_ctl/base/6_final.v
mkdir -p "$folder"

case $view in
  rtl)
    iverilog -g2012 -o "$folder/$view.vvp" rtl/pura_ctl.sv tests/ctl/pura_ctl_tb.sv ;;
  gates)
    test -f "$netlist" || { echo "missing $netlist: run make ctl" >&2; exit 1; }
    iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$folder/$view.vvp" \
      "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" "$netlist" tests/ctl/pura_ctl_tb.sv ;;
  *)
    echo "unknown view $view: give rtl or gates" >&2; exit 1 ;;
esac

# A testbench that stops early prints no failures line, so the bench fails
vvp -n "$folder/$view.vvp"
