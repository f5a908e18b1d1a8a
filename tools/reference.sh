#!/usr/bin/env bash
# Reruns one deck of a signoff run with a 0.1 ns step and no maximum step, every option of
# the deck kept, and prints its figures, for the convergence record (doc/notes/convergence.md).
#   tools/reference.sh RUN_FOLDER OUT_FOLDER [POST COMMAND ...]
# RUN_FOLDER is a folder of `signoff sim` that holds run.sp; the post command sees
# SIGNOFF_DIR set to OUT_FOLDER, as in signoff.
set -euo pipefail

root=$PWD
run=$1
out=$2
shift 2
[ -f "$run/run.sp" ] || { echo "no run.sp in $run" >&2; exit 1; }
sim=$(cd "$run" && while [ ! -d spice ] && [ "$PWD" != / ]; do cd ..; done; pwd)
[ -f "$sim/spice/.spiceinit" ] || { echo "no spice/.spiceinit above $run" >&2; exit 1; }

mkdir -p "$out"
out=$(cd "$out" && pwd)
cp "$run/run.sp" "$run/cells.spice" "$out/"

# STEP
# Only the tran line changes: its step becomes 0.1 ns and any maximum step goes, so
# ngspice steps at most 0.1 ns everywhere.
sed -i -E 's/^(tran )[^ ]+ ([^ ]+)( 0 [^ ]+)?( uic)?$/\10.1n \2\4/' "$out/run.sp"
grep -q '^tran 0\.1n ' "$out/run.sp" || { echo "no tran line rewritten in $out/run.sp" >&2; exit 1; }

cd "$out"
start=$(date +%s)
SPICE_USERINIT_DIR="$sim/spice" ngspice -b run.sp > run.log 2>&1 || { tail -20 run.log >&2; exit 1; }
echo "reference_wall_s = $(( $(date +%s) - start ))"
grep -E '^[A-Za-z_][A-Za-z0-9_]* += ' run.log || true

# POST
if [ $# -gt 0 ]; then
  cd "$root"
  SIGNOFF_DIR=$out bash -c "$*"
fi
