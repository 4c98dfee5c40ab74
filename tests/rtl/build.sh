#!/usr/bin/env bash
set -euo pipefail

root="${ROOT:-$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)}"
out="$root/build/rtl"
mkdir -p "$out"

iverilog -g2012 -Wall -o "$out/calibration_cosim.vvp" \
    "$root/rtl/calibration.sv" "$root/rtl/calibration_cosim.sv"
echo "built $out/calibration_cosim.vvp"
