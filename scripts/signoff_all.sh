#!/usr/bin/env bash
# sign-off on every configuration; only PASS and OPEN let the run through
set -uo pipefail
cd "$(dirname "$0")/.."
status=0
for config in signoff/*.toml; do
  case $config in *.limits.toml) continue ;; esac
  name=$(basename "$config" .toml)
  mkdir -p build
  signoff run "$config" 2>&1 | tee "build/signoff-$name.log"
  verdict=$(tail -n 1 "build/signoff-$name.log")
  case $verdict in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;;
    *) echo "$config: $verdict"; status=1 ;;
  esac
done
echo "open items (signoff/pending):"
cat signoff/pending
exit $status
