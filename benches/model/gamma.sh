#!/usr/bin/env bash
# benches/model/gamma.sh [CORNER]: the kit's channel-noise factor, by hand (not CI; a few CPU-seconds): for the ring's
# main devices (nmos_rvt and pmos_lvt, l = 56n, 160 fins; and nmos_lvt l = 56n, nmos_rvt l = 20n for comparison), at
# |Vds| = vdd (saturation) and |Vgs| = 0.35 to 0.70 V, gamma = S_id / (4 k T gm): S_id the drain current's noise
# density at 1 GHz from .noise (the current through the drain source, read by a 1 Ohm current-controlled source, as
# the ring noise bench reads it), gm the change of the drain current for 1 mV more |Vgs| at the same operating point.
# Prints one line a device and bias: device vgs_v id_ua gm_ms s_a2_hz gamma. Folder build/model/gamma/CORNER.
set -euo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
corner=${1:-tt}
dir=$root/build/model/gamma/$corner
mkdir -p "$dir"; cd "$dir"
: "${PDK_ROOT:=/opt/pdk}"; export PDK_ROOT
bash "$root/scripts/header.sh" "$corner" > header.sp
bash "$root/scripts/spiceinit.sh" > .spiceinit
export SPICE_USERINIT_DIR=$dir
vdd=$(sed -n 's/^\.param vdd=\([0-9.]*\).*/\1/p' header.sp)
temp=$(sed -n 's/^\.temp \(.*\)/\1/p' header.sp)
[ -n "$vdd" ] && [ -n "$temp" ] || { echo "gamma: no vdd or temperature in the header" >&2; exit 1; }
for dev in "nmos_rvt 56n 160 n" "pmos_lvt 56n 160 p" "nmos_lvt 56n 160 n" "nmos_rvt 20n 8 n"; do
  set -- $dev
  name=${1}_$2_$3
  {
    echo "* gamma of $1 l=$2 nfin=$3 at |Vds| = $vdd V"
    echo ".include $dir/header.sp"
    if [ "$4" = n ]; then echo "Vd d 0 $vdd"; echo "Vs s 0 0"; else echo "Vd d 0 0"; echo "Vs s 0 $vdd"; fi
    echo "Vg g 0 0.5"
    echo "Vdum xin 0 dc 0 ac 1"
    echo "Rdum xin 0 1k"
    echo "Hs o 0 Vd 1"
    echo "Ro o 0 1meg"
    echo "N1 d g s s $1 l=$2 nfin=$3"
    echo ".control"
    for vgs in 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70; do
      if [ "$4" = n ]; then vg=$vgs; vg2=$(awk -v v=$vgs 'BEGIN { print v + 0.001 }')
      else vg=$(awk -v v=$vgs -v d=$vdd 'BEGIN { print d - v }'); vg2=$(awk -v v=$vgs -v d=$vdd 'BEGIN { print d - v - 0.001 }'); fi
      echo "alter vg dc = $vg2"; echo "op"; echo "print i(vd)"; echo "destroy all"
      echo "alter vg dc = $vg"; echo "op"; echo "print i(vd)"; echo "destroy all"
      echo "noise v(o) vdum lin 1 1e9 1e9 1"; echo "setplot noise1"; echo "let s = onoise_spectrum^2"; echo "print s"
      echo "destroy all"
    done
    echo ".endc"
    echo ".end"
  } > "$name.sp"
  ngspice -b "$name.sp" > "$name.log" 2>&1 || { echo "gamma: ngspice failed on $dir/$name.sp" >&2; exit 1; }
  n=$(grep -cE '^s = ' "$name.log" || true)
  [ "$n" = 8 ] || { echo "gamma: $dir/$name.log has $n noise points, need 8" >&2; exit 1; }
  grep -E '^i\(vd\) = |^s = ' "$name.log" | awk -v dev="$name" -v T="$temp" 'BEGIN { k = 1.380649e-23; v = 0.35 }
    /^i/ { m++; if (m % 2 == 1) a = $3; else b = $3 }
    /^s / { gm = (a - b) / 0.001; if (gm < 0) gm = -gm; if (!(gm > 0)) { print "gamma: no gm" > "/dev/stderr"; exit 1 }
            printf "%s vgs_v %.2f id_ua %.4g gm_ms %.4g s_a2_hz %.4g gamma %.3f\n", dev, v, (b < 0 ? -b : b) * 1e6,
              gm * 1e3, $3, $3 / (4 * k * (T + 273.15) * gm); v += 0.05 }'
done
