#!/usr/bin/env bash
#------------------------------------------------------------------------------
# run.sh  logic bench: Icarus and Verilator runs, figures for signoff
#------------------------------------------------------------------------------
# Prints every case as PASS or FAIL, then `failures = N` (failed cases of all
# runs) and `unknown_outputs = N` (from the Icarus reset test). A build error,
# a crash or a run without its summary line is counted as a failure and makes
# the script exit non-zero, so no figure stands for a run that did not finish.
set -u

ROOT=$(cd "$(dirname "$0")/.." && pwd)
cd "$ROOT"    # the model opens its fit files from here
WORK=$(mktemp -d "${TMPDIR:-/tmp}/semra_tb.XXXXXX")
trap 'rm -rf "$WORK"' EXIT

RTL=("$ROOT/rtl/semra_pkg.sv")
for file in "$ROOT"/rtl/*.sv; do
    case "$(basename "$file")" in
        semra_pkg.sv|semra_cosim.sv) ;;
        *) RTL+=("$file") ;;
    esac
done

failed=0
broken=0
unknown=""

#---- one run's PASS and FAIL lines; a run without a summary is broken
tally() {
    local name=$1 log=$2 status=$3
    grep -E "^(PASS|FAIL) " "$log"
    failed=$((failed + $(grep -c "^FAIL " "$log")))
    if [ "$status" -ne 0 ] || ! grep -qE "^[0-9]+ passed, [0-9]+ failed$" "$log"; then
        echo "FAIL $name: exit status $status or no summary line (end of its log below)"
        tail -20 "$log"
        failed=$((failed + 1))
        broken=1
    fi
}

build_failed() {
    echo "FAIL $1: build failed (end of its log below)"
    tail -20 "$2"
    failed=$((failed + 1))
    broken=1
}

#---- Icarus
icarus() {
    local name=$1 top=$2; shift 2
    local log="$WORK/$name.log" status
    echo "== icarus $name"
    if iverilog -g2012 -I "$ROOT/tb" -o "$WORK/$name.vvp" "$@" "${RTL[@]}" "$ROOT/tb/$top.sv" \
            > "$log" 2>&1; then
        vvp -n "$WORK/$name.vvp" > "$log" 2>&1
        status=$?
        tally "icarus $name" "$log" "$status"
    else
        build_failed "icarus $name" "$log"
    fi
}

#---- Verilator, with the C++ unoptimised: the build costs far more than the run
verilator_run() {
    local name=$1 top=$2; shift 2
    local log="$WORK/$name.log" status
    echo "== verilator $name"
    if verilator --binary --timing --sched-zero-delay -Wno-fatal -Wno-lint -Wno-style \
            --timescale 1ps/1fs -CFLAGS -O0 -I"$ROOT/tb" --top-module "$top" -Mdir "$WORK/$name" \
            "$@" "${RTL[@]}" "$ROOT/tb/$top.sv" > "$log" 2>&1; then
        "$WORK/$name/V$top" > "$log" 2>&1
        status=$?
        tally "verilator $name" "$log" "$status"
    else
        build_failed "verilator $name" "$log"
    fi
}

#---- cosim wrapper, as d_cosim builds it
echo "== verilator cosim lint"
if verilator --lint-only -Wall -Wno-UNUSEDPARAM --top-module semra_cosim \
        "${RTL[@]}" "$ROOT/rtl/semra_cosim.sv" > "$WORK/cosim.log" 2>&1; then
    echo "PASS cosim_lint: semra_cosim passes verilator -Wall"
else
    build_failed "cosim_lint" "$WORK/cosim.log"
fi

#---- reset test, which gives unknown_outputs
icarus reset tb_reset
unknown=$(sed -n 's/^unknown outputs: \([0-9]*\)$/\1/p' "$WORK/reset.log")
if [ -z "$unknown" ]; then
    echo "FAIL reset: no unknown-output count"
    failed=$((failed + 1))
    broken=1
fi

#---- decoder, then the closed-loop bench around the model package, whose
#---- divider has the IP's latency of 1; the bench's own model covers latency 0
MODEL="$ROOT/model/semra_analog_model.sv"
icarus         tdc_decode tb_tdc_decode
icarus         logic_lat1 tb_logic "$MODEL"
verilator_run  logic_lat1 tb_logic "$MODEL"
icarus         logic_lat0 tb_logic -DSEMRA_TB_ANALOG "$ROOT/tb/tb_analog.sv" -P tb_logic.MMD_LATENCY=0

echo "failures = $failed"
echo "unknown_outputs = ${unknown:-1}"
[ "$broken" -eq 0 ]
