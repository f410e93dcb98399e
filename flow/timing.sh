#!/usr/bin/env bash
#-------------------------------------------------------------------------------
# timing.sh  synthesis and static timing at the slow corner
#-------------------------------------------------------------------------------
set -euo pipefail

ROOT=$(cd "$(dirname "$0")/.." && pwd)
OUT=${1:-$ROOT/build/flow}
TOP=semra_digital
DERATE=0.05
LIB_DIR=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/lib
LIBERTY=$LIB_DIR/sky130_fd_sc_hd__ss_100C_1v60.lib
PLATFORM=${FLOW_HOME:?FLOW_HOME is not set}/platforms/sky130hd

for tool in yosys openroad sta; do
    command -v "$tool" > /dev/null || { echo "timing.sh: $tool is not on PATH" >&2; exit 1; }
done
for file in "$LIBERTY" "$PLATFORM/lef/sky130_fd_sc_hd.tlef" "$PLATFORM/lef/sky130_fd_sc_hd_merged.lef" \
            "$PLATFORM/make_tracks.tcl" "$PLATFORM/setRC.tcl"; do
    [ -f "$file" ] || { echo "timing.sh: no $file" >&2; exit 1; }
done

SOURCES=("$ROOT/rtl/semra_pkg.sv")
for file in "$ROOT"/rtl/*.sv; do
    case "$(basename "$file")" in
        semra_pkg.sv|semra_cosim.sv) ;;
        *) SOURCES+=("$file") ;;
    esac
done

rm -rf "$OUT"
mkdir -p "$OUT"

#---- Synthesis
# yosys maps the adders to Brent-Kung prefix trees. abc's default script
# folds them back into ripple chains of maj3 cells (0.9 ns a bit at
# ss_100C_1v60), so abc only maps the structure, for delay with 10 ns as its
# target, and sizes it. The probe and low-power cells are kept out as in the
# stock flow.
cat > "$OUT/synth.ys" <<YOSYS
read_slang --top $TOP ${SOURCES[*]}
hierarchy -check -top $TOP
synth -flatten -noabc -top $TOP
dfflibmap -liberty $LIBERTY
abc -script +strash;map,-D,10000;topo;buffer;upsize;dnsize -liberty $LIBERTY -dont_use *probe* -dont_use *lpflow*
opt_clean -purge
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
tee -o $OUT/cells.rpt stat -liberty $LIBERTY
write_verilog -noattr -noexpr $OUT/$TOP.v
YOSYS
yosys -q -l "$OUT/synth.log" -s "$OUT/synth.ys" > /dev/null

#---- Buffering
# High-fanout nets, the reset branches among them, get their buffer trees
# from the flow's own repair_design on a trial placement. The netlist is
# then timed without the placement's wires.
cat > "$OUT/buffer.tcl" <<OPENROAD
read_lef $PLATFORM/lef/sky130_fd_sc_hd.tlef
read_lef $PLATFORM/lef/sky130_fd_sc_hd_merged.lef
read_liberty $LIBERTY
read_verilog $OUT/$TOP.v
link_design $TOP
read_sdc $ROOT/flow/semra.sdc
initialize_floorplan -utilization 40 -aspect_ratio 1 -core_space 5 -site unithd
source $PLATFORM/make_tracks.tcl
place_pins -hor_layers met3 -ver_layers met2 -random -random_seed 1
global_placement -density 0.6 -skip_io
source $PLATFORM/setRC.tcl
estimate_parasitics -placement
repair_design
write_verilog $OUT/${TOP}_buffered.v
OPENROAD
openroad -no_splash -exit "$OUT/buffer.tcl" > "$OUT/buffer.log" 2>&1

#---- Static timing
cat > "$OUT/sta.tcl" <<OPENSTA
read_liberty $LIBERTY
read_verilog $OUT/${TOP}_buffered.v
link_design $TOP
read_sdc $ROOT/flow/semra.sdc
set_timing_derate -late  [expr {1.0 + $DERATE}]
set_timing_derate -early [expr {1.0 - $DERATE}]
check_setup -verbose
group_path -name tdc_capture -from [get_ports {ph_q[*] cnt_a[*] cnt_b[*] early late}]
group_path -name half_cycle  -from [all_registers -fall_clock clk_ref] -to [all_registers -data_pins]
group_path -name reset       -to [all_registers -async_pins]
report_checks -path_delay max -group_path_count 1 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 1 -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "max_slew_violations = [sta::max_slew_violation_count]"
puts "max_capacitance_violations = [sta::max_capacitance_violation_count]"
OPENSTA
sta -no_splash -exit "$OUT/sta.tcl" > "$OUT/sta.log" 2>&1

#---- Figures
# Cells and area of the synthesis, buffers added, the design-rule counts,
# then one line a path group: the worst setup (max) and hold (min) slack. A
# negative slack fails the script.
awk '/ cells$/ { print "cells = " $1 } /Chip area/ { print "area_um2 = " $NF }' "$OUT/cells.rpt"
awk '/RSZ-0038/ { added = $4 } END { print "buffers_added = " (added == "" ? 0 : added) }' "$OUT/buffer.log"
grep -E "^max_(slew|capacitance)_violations = " "$OUT/sta.log"
awk '
    /^Path Group:/ { group = $3 }
    /^Path Type:/  { type = $3 }
    /slack \((MET|VIOLATED)\)/ {
        name = (type == "max" ? "setup_slack_" : "hold_slack_") group
        if (!(name in slack)) { slack[name] = $1; order[++count] = name }
    }
    END {
        if (count == 0) { print "timing.sh: no slack in the report" > "/dev/stderr"; exit 1 }
        failed = 0
        for (i = 1; i <= count; i++) {
            printf "%s = %s\n", order[i], slack[order[i]]
            if (slack[order[i]] + 0 < 0) failed = 1
        }
        exit failed
    }' "$OUT/sta.log"
