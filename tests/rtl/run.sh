#!/usr/bin/env bash
set -euo pipefail

here="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
export ROOT="${ROOT:-$(cd "$here/../.." && pwd)}"
export PDK=ihp-sg13g2
out="$ROOT/build/rtl"
mkdir -p "$out"

passed=0
failed=0

# A step passes only if it exits cleanly and prints its own "0 failed" line.
record() {
    local name="$1" status="$2" log="$3"
    if [[ "$status" -eq 0 ]] && grep -Eq "^$name: [0-9]+ passed, 0 failed" "$log"; then
        passed=$((passed + 1))
    else
        echo "$name: FAIL (see $log)"
        failed=$((failed + 1))
    fi
}

# RTL TESTS
for bench in tb_calibration tb_decide tb_reset; do
    status=0
    iverilog -g2012 -Wall -I "$here" -o "$out/$bench.vvp" \
        "$here/calibration_reference.sv" "$ROOT/rtl/calibration.sv" "$here/$bench.sv" \
        && vvp -n "$out/$bench.vvp" > "$out/$bench.log" 2>&1 || status=$?
    grep -v '\$finish called' "$out/$bench.log" || true
    record "$bench" "$status" "$out/$bench.log"
done

# CO-SIMULATION
status=0
"$here/build.sh" > "$out/build.log" 2>&1 || status=$?
cat "$out/build.log"
if [[ "$status" -ne 0 ]]; then
    echo "build: FAIL (see $out/build.log)"
    failed=$((failed + 1))
elif [[ -z "${PDK_ROOT:-}" || ! -d "$PDK_ROOT/$PDK" ]]; then
    echo "cosim_smoke: FAIL, PDK_ROOT does not point at the IHP SG13G2 kit"
    failed=$((failed + 1))
else
    smoke="$out/smoke"
    mkdir -p "$smoke"
    cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$smoke/"
    status=0
    (cd "$smoke" && ngspice -b "$here/cosim_smoke.sp") > "$smoke/cosim_smoke.log" 2>&1 || status=$?
    grep -E '^(fine|cal_done|cal_locked|inj_en|cycles) = |^cosim_smoke:' "$smoke/cosim_smoke.log" || true
    record cosim_smoke "$status" "$smoke/cosim_smoke.log"
fi

echo "rtl: $passed passed, $failed failed"
[[ "$failed" -eq 0 ]]
