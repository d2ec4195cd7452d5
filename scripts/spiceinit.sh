#!/usr/bin/env bash
# Writes the ngspice start-up file for the project's own runs: one thread, the kit's BSIM-CMG OSDI model.
set -euo pipefail
: "${PDK_ROOT:?PDK_ROOT must point at the process kits (ASAP7 under it)}"
osdi="$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi"
[ -f "$osdi" ] || { echo "spiceinit: no $osdi" >&2; exit 1; }
cat <<END
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi $osdi
END
