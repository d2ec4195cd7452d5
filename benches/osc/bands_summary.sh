#!/bin/sh
# benches/osc/bands_summary.sh OUTDIR
# Interim band figures until build/meas/kcmeas exists: turns OUTDIR/tuning.csv (band,vc,f_ghz) into an
# ngspice control deck (text rewriting only) and lets ngspice compute fmin_ghz (lowest f of band 0),
# fmax_ghz (highest f of band 15) and overlap_min_pct = min over k of
# (f_top(k) - f_bottom(k+1)) / f_bottom(k+1) * 100, f_top/f_bottom the max/min over the control range.
# Also kvco_ghz_per_v_bK at 0.35 V (central difference 0.275/0.425 V) where both points exist.
# fmin/fmax use the lowest and highest band present; overlap pairs are formed only between consecutive
# bands that both have all 5 control points (a quick run at ss/ff gives fmin/fmax and no overlap).
OUT=$1
CSV=$OUT/tuning.csv
D=$OUT/bands_summary.sp
BANDS=$(sed 1d "$CSV" | cut -d, -f1 | sort -n -u)
# bands with the whole control range (5 vc points): only these form overlap pairs and fmin/fmax
FULLB=$(sed 1d "$CSV" | cut -d, -f1 | sort -n | uniq -c | awk '$1>=5 {print $2}')
{
  echo "* band summary (generated from tuning.csv)"
  echo "R_dummy 1 0 1"
  echo ".control"
  for b in $BANDS; do
    vals=$(sed 1d "$CSV" | awk -F, -v b="$b" '$1==b {printf "%s ", $3}')
    echo "compose fb$b values $vals"
    echo "let top$b = vecmax(fb$b)"
    echo "let bot$b = vecmin(fb$b)"
    # Kvco at 0.35 V: central difference over 0.275 and 0.425 V (vca and vcb moved together)
    fl=$(sed 1d "$CSV" | awk -F, -v b="$b" '$1==b && $2+0==0.275 {print $3}')
    fh=$(sed 1d "$CSV" | awk -F, -v b="$b" '$1==b && $2+0==0.425 {print $3}')
    if [ -n "$fl" ] && [ -n "$fh" ]; then
      echo "let kvco_ghz_per_v_b$b = ($fh - $fl) / 0.15"
      echo "print kvco_ghz_per_v_b$b"
    fi
  done
  first=$(echo $BANDS | cut -d' ' -f1); last=$(echo $BANDS | tr ' ' '\n' | tail -1)
  BANDS=$FULLB
  echo "let fmin_ghz = bot$first"
  echo "let fmax_ghz = top$last"
  echo "print fmin_ghz fmax_ghz"
  [ -n "$FULLB" ] || BANDS=""
  n=0; prev=""
  for b in $BANDS; do
    if [ -n "$prev" ] && [ $b -eq $((prev + 1)) ]; then
      echo "let overlap_pct_b${prev} = (top$prev - bot$b) / bot$b * 100"
      echo "print overlap_pct_b${prev}"
      n=$((n+1))
    fi
    prev=$b
  done
  if [ $n -gt 0 ]; then
    echo "let ovall = vector($n)"
    i=0; prev=""
    for b in $BANDS; do
      if [ -n "$prev" ] && [ $b -eq $((prev + 1)) ]; then echo "let ovall[$i] = overlap_pct_b${prev}"; i=$((i+1)); fi
      prev=$b
    done
    echo "let overlap_min_pct = vecmin(ovall)"
    echo "print overlap_min_pct"
  fi
  echo ".endc"
  echo ".end"
} > "$D"
( cd "$OUT" && ngspice -b "$(basename "$D")" 2>&1 ) | grep -E "^[a-z_0-9]+ += " | sed 's/^/bands./'
