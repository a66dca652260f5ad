#!/usr/bin/env bash
# Reset test in Icarus: prints unknown_outputs = N, exits non-zero if it cannot run.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/seqreset}
mkdir -p "$work"

iverilog -g2012 -Wall -s seqreset -o "$work/seqreset.vvp" \
  "$root/rtl/ketfe_seq.sv" "$root/rtl/ketfe_spi.sv" "$root/rtl/ketfe_test.sv" \
  "$root/tests/seqreset/seqreset.sv"

cd "$work"
status=0
vvp -n seqreset.vvp >seqreset.log 2>&1 || status=$?
cat seqreset.log

if [ "$status" -ne 0 ]; then
  echo "seqreset: vvp exited with status $status"
  exit 1
fi
if [ "$(grep -c '^unknown_outputs = [0-9][0-9]*$' seqreset.log)" -ne 1 ]; then
  echo "seqreset: no single closing line 'unknown_outputs = N'"
  exit 1
fi
