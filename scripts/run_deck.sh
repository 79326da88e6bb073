#!/usr/bin/env bash
# run a plain bench deck outside sign-off: corner header and whatever leaf netlists are built, ahead of the deck body
set -euo pipefail
corner=$1 deck=$2
shift 2
root=$(cd "$(dirname "$0")/.." && pwd)
folder=${RUN_DIR:-$root/build/runs/$(basename "$deck" .sp)-$corner}
mkdir -p "$folder"
make -s -C "$root" "build/header/$corner.spice"
leaves=$(ls "$root"/build/netlist/*.spice | grep -v kitcells.spice)
python3 "$root/scripts/kitcells.py" "$folder/kitcells.spice" $leaves "$deck" "$root"/spice/*.spice
{
  head -n 1 "$deck"
  cat "$root/build/header/$corner.spice" "$folder/kitcells.spice" $leaves
  # levels that the deck does not include itself
  for spice in "$root"/spice/*.spice; do
    grep -q "^\.include \.\./spice/$(basename "$spice")" "$deck" || echo ".include $spice"
  done
  tail -n +2 "$deck" | sed "s|^\.include \.\./|.include $root/|"
} > "$folder/deck.sp"
cd "$folder"
printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > .spiceinit
SPICE_USERINIT_DIR=$folder ngspice -b deck.sp "$@" > run.log 2>&1 || true
cat run.log
! grep -qiE '^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted' run.log
