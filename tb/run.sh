#!/usr/bin/env bash
#------------------------------------------------------------------------------
# run.sh  build and run the logic testbenches in Icarus and Verilator
#------------------------------------------------------------------------------
set -u

ROOT=$(cd "$(dirname "$0")/.." && pwd)
WORK=$(mktemp -d "${TMPDIR:-/tmp}/semra_tb.XXXXXX")
trap 'rm -rf "$WORK"' EXIT

RTL=("$ROOT/rtl/semra_pkg.sv")
for file in "$ROOT"/rtl/*.sv; do
    case "$(basename "$file")" in
        semra_pkg.sv|semra_cosim.sv) ;;
        *) RTL+=("$file") ;;
    esac
done

passed=0
failed=0

# count PASS and FAIL lines of one run, and fail a run that printed no summary
tally() {
    local name=$1 log=$2
    grep -E "^(PASS|FAIL|MISS) " "$log"
    local pass fail
    pass=$(grep -c "^PASS " "$log")
    fail=$(grep -c "^FAIL " "$log")
    if ! grep -qE "^[0-9]+ passed, [0-9]+ failed$" "$log"; then
        echo "FAIL $name: no summary line (see below)"
        tail -20 "$log"
        fail=$((fail + 1))
    fi
    passed=$((passed + pass))
    failed=$((failed + fail))
}

build_failed() {
    echo "FAIL $1: build failed"
    tail -20 "$2"
    failed=$((failed + 1))
}

#---- Icarus
icarus() {
    local name=$1 top=$2; shift 2
    local log="$WORK/$name.log"
    echo "== icarus $name"
    if iverilog -g2012 -I "$ROOT/tb" -o "$WORK/$name.vvp" "$@" "${RTL[@]}" "$ROOT/tb/$top.sv" \
            > "$log" 2>&1; then
        vvp -n "$WORK/$name.vvp" > "$log" 2>&1
        tally "icarus $name" "$log"
    else
        build_failed "icarus $name" "$log"
    fi
}

#---- Verilator
verilator_run() {
    local name=$1 top=$2; shift 2
    local log="$WORK/$name.log"
    echo "== verilator $name"
    if verilator --binary --timing --sched-zero-delay -Wno-fatal -Wno-lint -Wno-style \
            --timescale 1ps/1fs -I"$ROOT/tb" --top-module "$top" -Mdir "$WORK/$name" \
            "$@" "${RTL[@]}" "$ROOT/tb/$top.sv" > "$log" 2>&1; then
        "$WORK/$name/V$top" > "$log" 2>&1
        tally "verilator $name" "$log"
    else
        build_failed "verilator $name" "$log"
    fi
}

#---- cosim wrapper, as d_cosim builds it
echo "== verilator cosim build"
if verilator --cc -Wall -Wno-UNUSEDPARAM --top-module semra_cosim -Mdir "$WORK/cosim" \
        "${RTL[@]}" "$ROOT/rtl/semra_cosim.sv" > "$WORK/cosim.log" 2>&1; then
    echo "PASS cosim_build: semra_cosim builds with verilator --cc, no warnings"
    passed=$((passed + 1))
else
    build_failed "cosim_build" "$WORK/cosim.log"
fi

icarus         tdc_decode tb_tdc_decode
verilator_run  tdc_decode tb_tdc_decode
icarus         reset      tb_reset
icarus         loop_lat1  tb_loop -P tb_loop.MMD_LATENCY=1
icarus         loop_lat0  tb_loop -P tb_loop.MMD_LATENCY=0
verilator_run  loop_lat1  tb_loop -GMMD_LATENCY=1
verilator_run  loop_lat0  tb_loop -GMMD_LATENCY=0
for latency in 0 1; do verilator_run fractional_lat$latency tb_fractional -GMMD_LATENCY=$latency; done

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
