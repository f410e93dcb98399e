#!/usr/bin/env bash
#------------------------------------------------------------------------------
# run.sh  logic bench: Icarus and Verilator runs, figures for signoff
#------------------------------------------------------------------------------
# tb/summary.py turns the runs into `failures = N` and `unknown_outputs = N`,
# and fails the script on a build error, a crash or a run without its summary.
set -u

ROOT=$(cd "$(dirname "$0")/.." && pwd)
cd "$ROOT"    # the model opens its fit files from here
WORK=$(mktemp -d "${TMPDIR:-/tmp}/semra_tb.XXXXXX")
trap 'rm -rf "$WORK"' EXIT
RUNS="$WORK/runs.txt"
: > "$RUNS"

RTL=("$ROOT/rtl/semra_pkg.sv")
for file in "$ROOT"/rtl/*.sv; do
    case "$(basename "$file")" in
        semra_pkg.sv|semra_cosim.sv) ;;
        *) RTL+=("$file") ;;
    esac
done

#---- Icarus
icarus() {
    local name=$1 top=$2; shift 2
    local log="$WORK/$name.log"
    echo "== icarus $name"
    if iverilog -g2012 -I "$ROOT/tb" -o "$WORK/$name.vvp" "$@" "${RTL[@]}" "$ROOT/tb/$top.sv" \
            > "$log" 2>&1; then
        vvp -n "$WORK/$name.vvp" > "$log" 2>&1
        echo "$name $? $log" >> "$RUNS"
    else
        tail -20 "$log"
        echo "$name build $log" >> "$RUNS"
    fi
}

#---- Verilator, with the C++ unoptimised: the build costs far more than the run
verilator_run() {
    local name=$1 top=$2; shift 2
    local log="$WORK/$name.log"
    echo "== verilator $name"
    if verilator --binary --timing --sched-zero-delay -Wno-fatal -Wno-lint -Wno-style \
            --timescale 1ps/1fs -CFLAGS -O0 -I"$ROOT/tb" --top-module "$top" -Mdir "$WORK/$name" \
            "$@" "${RTL[@]}" "$ROOT/tb/$top.sv" > "$log" 2>&1; then
        "$WORK/$name/V$top" > "$log" 2>&1
        echo "$name $? $log" >> "$RUNS"
    else
        tail -20 "$log"
        echo "$name build $log" >> "$RUNS"
    fi
}

#---- cosim wrapper, as d_cosim builds it
echo "== verilator cosim lint"
if verilator --lint-only -Wall -Wno-UNUSEDPARAM --top-module semra_cosim \
        "${RTL[@]}" "$ROOT/rtl/semra_cosim.sv" > "$WORK/cosim.log" 2>&1; then
    echo "PASS cosim_lint: semra_cosim passes verilator -Wall" > "$WORK/cosim.log"
    echo "1 passed, 0 failed" >> "$WORK/cosim.log"
    echo "cosim_lint 0 $WORK/cosim.log" >> "$RUNS"
else
    tail -20 "$WORK/cosim.log"
    echo "cosim_lint build $WORK/cosim.log" >> "$RUNS"
fi

#---- reset tests (unknown outputs), decoder, then the closed-loop bench around
#---- the model package, whose divider has the IP's latency of 1; the bench's
#---- own model covers a divider latency of 0
MODEL="$ROOT/model/semra_analog_model.sv"
icarus         reset      tb_reset
icarus         reset_warm tb_warm_start "$ROOT/tb/tb_analog.sv"
icarus         tdc_decode tb_tdc_decode
icarus         logic_lat1 tb_logic "$MODEL"
# the Verilator run holds Hold for 1 ms (review case C5), which costs Icarus
# 90 CPU seconds a run
verilator_run  logic_lat1_verilator tb_logic "$MODEL" -GHOLD_CYCLES=50000
icarus         logic_lat0 tb_logic -DSEMRA_TB_ANALOG "$ROOT/tb/tb_analog.sv" -P tb_logic.MMD_LATENCY=0
verilator_run fractional_lat1 tb_fractional "$MODEL"; verilator_run fractional_lat0 tb_fractional -DSEMRA_TB_ANALOG "$ROOT/tb/tb_analog.sv" -GMMD_LATENCY=0

python3 "$ROOT/tb/summary.py" "$RUNS"
