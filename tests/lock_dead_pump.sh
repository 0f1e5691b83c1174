#!/usr/bin/env bash
# Lock bench with the pump held off in the loop
# Applies tests/faults/lock_dead_pump.patch to a copy of the project and runs the lock bench there at CORNER
# (tt unless set); passes when the bench prints correction_ok = 0. About 12 minutes on two processes, so CI does
# not run it (signoff/pending, dead-pump-ci); its record is doc/runs/lock-tt-dead-pump.txt.
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
copy=$(mktemp -d)
trap 'rm -rf "$copy"' EXIT

echo "copy the project to $copy"
git ls-files -z --cached --others --exclude-standard | xargs -0 cp --parents -t "$copy"
mkdir -p "$copy/build"
ln -s "$root/build/venv" "$copy/build/venv"

echo "apply the deliberate test bug"
(cd "$copy" && patch -p1 --fuzz=0 < tests/faults/lock_dead_pump.patch)

echo "netlist and run the lock bench at ${CORNER:-tt}"
(cd "$copy" && make -s netlist >/dev/null)
(cd "$copy" && CORNER=${CORNER:-tt} build/venv/bin/python benches/lock.py) | tee "$copy/lock.log"

if grep -qx "correction_ok = 0" "$copy/lock.log"; then
  echo "PASS dead pump: correction_ok = 0"
else
  echo "FAIL dead pump: the lock bench did not print correction_ok = 0"
  exit 1
fi
