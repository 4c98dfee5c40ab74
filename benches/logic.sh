#!/usr/bin/env bash
# Reset test of the calibration logic in Icarus, printed for signoff.
set -euo pipefail
out="${SIGNOFF_DIR:?}"
here="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
iverilog -g2012 -Wall -I "$here/tests/rtl" -o "$out/tb_reset.vvp" \
    "$here/tests/rtl/calibration_reference.sv" "$here/rtl/calibration.sv" "$here/tests/rtl/tb_reset.sv"
vvp -n "$out/tb_reset.vvp" > "$out/tb_reset.log" 2>&1
grep -q "^tb_reset: [0-9]* passed, 0 failed" "$out/tb_reset.log"
grep "^reset_unknowns = [0-9]*$" "$out/tb_reset.log"
