#!/usr/bin/env bash
# scripts/header.sh CORNER: the ngspice header of a corner for the project's own runs, the same lines that
# the sign-off command writes into $SIGNOFF_HEADER: the kit's models, temperature, supply and the passive
# spread. The corners are those of the locked limits (signoff/kiloclock.limits.toml).
set -euo pipefail
corner=${1:?usage: header.sh tt|ss|ff}
: "${PDK_ROOT:?PDK_ROOT must point at the process kits}"
case $corner in
  tt) process=TT vdd=0.7   temp=25  rs=1.0 cs=1.0 ;;
  ss) process=SS vdd=0.665 temp=125 rs=1.2 cs=1.2 ;;
  ff) process=FF vdd=0.735 temp=-40 rs=0.8 cs=0.8 ;;
  *) echo "header.sh: unknown corner '$corner' (tt, ss or ff)" >&2; exit 2 ;;
esac
models="$PDK_ROOT/asap7/models/ngspice/7nm_$process.pm"
[ -f "$models" ] || { echo "header.sh: no $models" >&2; exit 1; }
cat <<END
* corner $corner
.include $models
.option seed=1
.temp $temp
.param vdd=$vdd
.param rspread=$rs
.param cspread=$cs
END
