#!/usr/bin/env bash
# every planted fault of signoff/posring.toml and signoff/posring_dco.toml still applies to the tree as it is
set -eu
cd "$(dirname "$0")/../.."
patches=$(sed -n 's/^patch = "\(.*\)"$/\1/p' signoff/posring.toml signoff/posring_dco.toml)
[ -n "$patches" ] || { echo "no fault patch listed in signoff/posring.toml or signoff/posring_dco.toml"; exit 1; }
status=0
for p in $patches; do
  if patch -p1 --dry-run --silent < "$p" > /dev/null; then echo "applies: $p"
  else echo "does not apply: $p"; status=1; fi
done
exit $status
