#!/usr/bin/env bash
# Sequencer bench in Icarus: prints failures = N, exits non-zero if it cannot run.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/seqbench}
mkdir -p "$work"

iverilog -g2012 -Wall -I "$root/tests/seqbench" -s seqbench -o "$work/seqbench.vvp" \
  "$root/rtl/ketfe_seq.sv" "$root/rtl/ketfe_spi.sv" "$root/rtl/ketfe_test.sv" \
  "$root/tests/seqbench/ketfe_channel.sv" "$root/tests/seqbench/seqbench.sv"

cd "$work"
status=0
vvp -n seqbench.vvp >seqbench.log 2>&1 || status=$?
cat seqbench.log

# a run that stopped early has no closing line
if [ "$status" -ne 0 ]; then
  echo "seqbench: vvp exited with status $status"
  exit 1
fi
if [ "$(grep -c '^failures = [0-9][0-9]*$' seqbench.log)" -ne 1 ]; then
  echo "seqbench: no single closing line 'failures = N'"
  exit 1
fi
