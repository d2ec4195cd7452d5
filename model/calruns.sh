#!/usr/bin/env bash
# model/calruns.sh [FIT] [TIME_US]: the calibration design check of model/README.md "Calibration runs".
# Runs build/kcsim cold starts at word 16.4 over comparator offsets 0, +-0.5, +-2, +-5 mV (the comparator noise
# of the fit), DAC gain mismatch -10, -5, 0, +5, +10% and seeds 1..3, for the logic's reset
# values ("as built") and the earlier design (first window 256 periods, majority of three, 128 periods of offset
# steps: "maj3_win256") and the vote with the first window at 256 periods ("vote_win256"), or the reset values with 512 periods of offset steps ("oslen512");
# KC_CALRUNS_SETTINGS picks some), and prints per setting and offset the worst
# lock_time_us, cal_done_us, cal_error_pct (mean |g - 1| over the run's last quarter) and cal_error_max_pct
# over mismatches and seeds, and the number of runs with cal_fail. Outputs in build/model/calruns/.
set -euo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
fit=${1:-$root/build/model/fit.txt}
tus=${2:-40}
kcsim=$root/build/kcsim
out=$root/build/model/calruns
[ -x "$kcsim" ] || { echo "calruns: no $kcsim (make model-build)" >&2; exit 1; }
[ -f "$fit" ] || { echo "calruns: no fit $fit" >&2; exit 1; }
mkdir -p "$out"
# register words (kc_regs field layout, logic/README.md "Registers")
reg4() { echo $(( $1 | ($2 << 4) | ($3 << 8) | ($4 << 12) )); }           # settle bwin bwait lockk
reg5() { echo $(( $1 | ($2 << 4) | ($3 << 8) | ($4 << 12) )); }           # lolwin lol_bad oslen dump
reg6() { echo $(( $1 | ($2 << 4) | ($3 << 8) | ($4 << 12) | ($5 << 13) | (${6:-0} << 14) )); }  # win0 wint fail_n os_refresh maj3 vote
reg7() { echo $(( $1 | ($2 << 4) )); }                                    # close step0
declare -A setting
setting[as_built]=""
setting[maj3_win256]="--reg 5=$(reg5 6 4 7 4) --reg 6=$(reg6 8 11 4 0 1 0)"
setting[vote_win256]="--reg 6=$(reg6 8 11 4 0 1 1)"
setting[oslen512]="--reg 5=$(reg5 6 4 9 4)"
for name in ${KC_CALRUNS_SETTINGS:-as_built maj3_win256 vote_win256}; do
  : > "$out/$name.txt"
  for off in 0 0.5 -0.5 2 -2 5 -5; do
    for mis in -0.10 -0.05 0 0.05 0.10; do
      for seed in 1 2 3; do
        # shellcheck disable=SC2086
        r=$("$kcsim" --fit "$fit" --fcw 16.4 --cal on --dac-mismatch $mis --cmp-offset-mv $off --seed $seed \
              --time-us "$tus" --quiet ${setting[$name]} 2>/dev/null | tr '\n' ' ')
        echo "off $off mis $mis seed $seed $r" >> "$out/$name.txt"
      done
    done
  done
  echo "== $name ${setting[$name]:-(reset values of the logic)}"
  printf '%8s %14s %13s %14s %18s %9s\n' offset_mv lock_time_us cal_done_us cal_error_pct cal_error_max_pct cal_fail
  awk '{ for (i = 1; i < NF; i++) v[$i] = $(i + 2); o = $2
         if (!(o in lt) || v["lock_time_us"] > lt[o]) lt[o] = v["lock_time_us"]
         if (!(o in cd) || v["cal_done_us"] > cd[o]) cd[o] = v["cal_done_us"]
         if (!(o in ce) || v["cal_error_pct"] > ce[o]) ce[o] = v["cal_error_pct"]
         if (!(o in cm) || v["cal_error_max_pct"] > cm[o]) cm[o] = v["cal_error_max_pct"]
         cf[o] += v["cal_fail"]; if (!(o in seen)) { seen[o] = 1; ord[++n] = o } }
       END { for (k = 1; k <= n; k++) { o = ord[k]; printf "%8s %14s %13s %14s %18s %9s\n", o, lt[o], cd[o], ce[o], cm[o], cf[o] } }' "$out/$name.txt"
done
