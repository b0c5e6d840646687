#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-${FARMS_RUN:-/tmp/farms-logic}}
mkdir -p "$work"

# value of "NAME = N" in a run's log, or a failed bench
figure() {
    local value
    value=$(sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$2" | tail -n 1)
    if [ -z "$value" ]; then
        echo "no $1 in $2" >&2
        exit 1
    fi
    echo "$value"
}

failures=0

# SEQUENCER BENCH AT TWO GAPS
for setting in "20 16" "12 10"; do
    read -r gap guard <<< "$setting"
    iverilog -g2012 -P farms_bist_tb.GAP="$gap" -P farms_bist_tb.GUARD="$guard" -o "$work/bench_$gap.vvp" \
        "$root/rtl/farms_bist.sv" "$root/rtl/farms_model.sv" "$root/benches/farms_bist_tb.sv"
    vvp -n "$work/bench_$gap.vvp" > "$work/bench_$gap.log"
    count=$(figure failures "$work/bench_$gap.log")
    echo "bench at GAP $gap and GUARD $guard: $count failures"
    failures=$((failures + count))
done

# RESET TEST
iverilog -g2012 -o "$work/reset.vvp" "$root/rtl/farms_bist.sv" "$root/benches/farms_bist_reset_tb.sv"
vvp -n "$work/reset.vvp" > "$work/reset.log"
count=$(figure failures "$work/reset.log")
unknown=$(figure unknown_outputs "$work/reset.log")
echo "reset test: $count failures"
failures=$((failures + count))

echo "failures = $failures"
echo "unknown_outputs = $unknown"
