# benches/pfdcp/ls.sh: the low-spur configuration's check (sourced by benches/pfdcp/run.sh, case ls; its figure
# step by tests/pfdcp/test_ls_figures.sh). kc_pfd + kc_cp + kc_bias as in tr_net.sp (the filter halves at 0.35 V,
# csel = 1, 10 uA into iref), ref at 250 MHz, and kc_pfd's en from a source shaped as kc_div's DAC pulse: it
# rises with div's rising edge (kc_div's divo and en rise through one gate from the same flip-flop) and lasts W
# (4 VCO periods at 4.1 GHz, 975.6 ps, w4 = 1: the segmented quantizer's mode; 2 VCO periods, 487.8 ps, w4 = 0:
# the MASH's), ls at vdd. The divider's edge moves from period to period over pe = 0, 0.5, ..., 7.5 VCO periods
# (0 .. 1829 ps; pe = t(div) - t(ref) > 0, the reference first, where the low-spur loop lives), after two
# settling periods at pe = 0. The charge a period into lfa (kcmeas windows, each period from 1 ns before its
# reference edge to 1 ns before the next: dn ends at most 1829 + 976 ps + its edge after the reference edge) is
# fitted by a line against pe (kcmeas qlin): its slope, the largest residual and the zero crossing pe0 (the loop's
# operating phase, W I_dn / I_up - tr expected). The same deck with ls = 0 (the plain PFD, en still pulsing) over
# the same phases gives the plain PFD's slope for pe > 0, I_up: the ratio of the two slopes must be 1 (within 2%).
# qlin wants points on both sides of its zero, so it gets pe less the sweep's centre (3.75 VCO periods) and the
# zero crossing is that centre plus qlin's offset.

# ls_dts: the divider's phases (ps), the two settling periods first
ls_tvco_ps=$(awk 'BEGIN { printf "%.4f", 1e12 / (16.4 * 250e6) }')
ls_dts() { awk -v t=$ls_tvco_ps 'BEGIN { printf "0 0"; for (k = 0; k <= 15; k++) printf " %.3f", k * 0.5 * t }'; }
ls_nskip=2
ls_centre_ps=$(awk -v t=$ls_tvco_ps 'BEGIN { printf "%.3f", 3.75 * t }')

# ls_deck NAME W_PS LS(0|1) CIRCUITS: writes NAME.sp (header.sp in the run folder; the leaves from CIRCUITS)
ls_deck() {
  local name=$1 w=$2 ls=$3 circ=$4 k=0 dt ref="" div="" en="" n
  n=$(ls_dts | wc -w)
  for dt in $(ls_dts); do
    # 20 ps linear edges (as tr_net.sp's pulses): ref high 2 ns, div high 0.98 ns, en high W between its
    # mid-rail crossings (its flat top W - 20 ps), each from its own rising edge at 2 + 4k ns (+ dt)
    ref="$ref $(awk -v k=$k 'BEGIN { r = 2000 + 4000 * k; printf "%.3fp 0 %.3fp {vdd} %.3fp {vdd} %.3fp 0", r, r + 20, r + 2000, r + 2020 }')"
    div="$div $(awk -v k=$k -v d=$dt 'BEGIN { r = 2000 + 4000 * k + d; printf "%.3fp 0 %.3fp {vdd} %.3fp {vdd} %.3fp 0", r, r + 20, r + 980, r + 1000 }')"
    en="$en $(awk -v k=$k -v d=$dt -v w=$w 'BEGIN { r = 2000 + 4000 * k + d; printf "%.3fp 0 %.3fp {vdd} %.3fp {vdd} %.3fp 0", r, r + 20, r + w, r + w + 20 }')"
    k=$((k + 1))
  done
  {
    echo "* kc_pfd's low-spur configuration: the charge a period against pe, W = $w ps, ls = $ls (benches/pfdcp/ls.sh)"
    echo ".include header.sp"
    echo ".include $circ/kc_bias.sp"
    echo ".include $circ/kc_cp.sp"
    echo ".include $circ/kc_pfd.sp"
    echo "Vpf  vdd_pfd 0 {vdd}"
    echo "Vcp  vdd_cp  0 {vdd}"
    echo "Vsoc vsoc    0 {vdd}"
    echo "Iref vsoc iref 10u"
    echo "Xb iref ibcp ibdac ibcmp 0 vdd_cp xb_vmid vdd_cp 0 kc_bias"
    echo "Vdac ibdac 0 0.35"
    echo "Vcmp ibcmp 0 0.35"
    echo "Vref ref 0 PWL(0 0$ref)"
    echo "Vdiv div 0 PWL(0 0$div)"
    echo "Ven  en  0 PWL(0 0$en)"
    if [ "$ls" = 1 ]; then echo "Vls ls 0 {vdd}"; else echo "Vls ls 0 0"; fi
    echo "Vcs  csel  0 {vdd}"
    echo "Vcsb cselb 0 0"
    echo "Va lfa 0 0.35"
    echo "Vb lfb 0 0.35"
    echo "Xp ref div up upb dn dnb en ls vdd_pfd 0 kc_pfd"
    echo "Xc up upb dn dnb csel cselb lfa lfb ibcp vdd_cp 0 kc_cp"
    echo "Cw_en en 0 {0.15f*wirescale*cspread}"
    echo "Cw_ls ls 0 {0.15f*wirescale*cspread}"
    echo "* the PFD's flip-flops in reset at the operating point (tr_net.sp)"
    echo ".ic v(xp.yu)={vdd} v(xp.yd)={vdd}"
    # 1 GOhm from every node to ground and a start for kc_bias's reference node, as the pump bench's decks carry
    # (benches/pump/run.sh): without them the operating point of the ls = 0 deck failed at ff (-40 C; gmin and
    # source stepping, "singular matrix" at the PFD's keeper and kc_cp's nodes, iref nan), run here 2026-12-22
    echo ".nodeset v(iref)=0.4"
    echo ".options method=trap rshunt=1e9"
    # 2 ps largest step: the pulses are 45 ps to 2.8 ns wide, the figures charges (a slope and a crossing)
    echo ".tran 1p $((2 + 4 * n))n 0 2p"
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "option numdgt=12"
    echo "run"
    echo "wrdata $name.dat v(ref) v(div) v(up) v(dn) i(va)"
    echo ".endc"
    echo ".end"
  } > "$name.sp"
}

# ls_charges NAME KCMEAS: the charge a period (fC) of each measured period of NAME.dat, comma separated
ls_charges() {
  local name=$1 kcmeas=$2 n bounds
  n=$(ls_dts | wc -w)
  bounds=$(awk -v n=$n -v s=$ls_nskip 'BEGIN { for (k = s; k <= n; k++) printf "%s%.6e", (k > s ? "," : ""), (2 + 4 * k - 1) * 1e-9 }')
  "$kcmeas" windows --wave "$name.dat" --col 'i(va)' --bounds "$bounds" --mode integral --scale 1e15 --name q > "$name.q" \
    || return 1
  awk '/^q_[0-9]+ = / { printf "%s%s", (n++ ? "," : ""), $3 } END { if (!n) exit 1 }' "$name.q"
}

# ls_figures KCMEAS DTS_PS CENTRE_PS Q_W4 Q_W2 Q_PLAIN: the check's figures from the measured periods' phases (ps,
# comma separated) and the three runs' charges a period (fC, comma separated, one a phase): for each W (w4, w2)
# the slope, its ratio to the plain PFD's, the zero crossing pe0 and the largest residual from the line (and the
# plain PFD's slope and largest residual over the same phases: the pump's own curvature, for comparison); then the
# worst of the two: ls_gain_ratio (the one further from 1) and ls_resid_max_fc (the larger). Exit 1, nothing
# printed, when kcmeas qlin refuses a list (a non-number, unequal lengths, fewer than 3 points), a slope is not
# positive, or a figure is missing.
ls_figures() {
  local kcmeas=$1 dts=$2 c=$3 qw4=$4 qw2=$5 qpl=$6 rel out w q g lin
  rel=$(awk -v d="$dts" -v c="$c" 'BEGIN { n = split(d, a, ","); for (i = 1; i <= n; i++) {
    if (a[i] !~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/) exit 1; printf "%s%.4f", (i > 1 ? "," : ""), a[i] - c } }') || return 1
  local -A fig
  for w in w4 w2 plain; do
    case $w in w4) q=$qw4 ;; w2) q=$qw2 ;; plain) q=$qpl ;; esac
    lin=$("$kcmeas" qlin --dt "$rel" --q "$q" --name q 2>/dev/null) || return 1
    for k in gain offset resid_max centre_ratio; do
      fig[$w.$k]=$(sed -n "s/^q_$k = //p" <<< "$lin" | head -n 1)
      [ -n "${fig[$w.$k]}" ] || return 1
    done
  done
  awk -v g4="${fig[w4.gain]}" -v g2="${fig[w2.gain]}" -v gp="${fig[plain.gain]}" -v o4="${fig[w4.offset]}" \
      -v o2="${fig[w2.offset]}" -v r4="${fig[w4.resid_max]}" -v r2="${fig[w2.resid_max]}" -v c="$c" \
      -v c4="${fig[w4.centre_ratio]}" -v c2="${fig[w2.centre_ratio]}" -v rp="${fig[plain.resid_max]}" 'BEGIN {
    if (!(g4 > 0 && g2 > 0 && gp > 0)) exit 1
    a4 = g4 / gp; a2 = g2 / gp
    printf "ls_plain_gain_fc_per_ps = %.6f\nls_plain_resid_max_fc = %.4f\n", gp, rp
    printf "ls_gain_fc_per_ps_w4 = %.6f\nls_gain_ratio_w4 = %.5f\nls_pe0_ps_w4 = %.2f\nls_resid_max_fc_w4 = %.4f\nls_centre_ratio_w4 = %.4f\n", g4, a4, c + o4, r4, c4
    printf "ls_gain_fc_per_ps_w2 = %.6f\nls_gain_ratio_w2 = %.5f\nls_pe0_ps_w2 = %.2f\nls_resid_max_fc_w2 = %.4f\nls_centre_ratio_w2 = %.4f\n", g2, a2, c + o2, r2, c2
    d4 = a4 - 1; if (d4 < 0) d4 = -d4; d2 = a2 - 1; if (d2 < 0) d2 = -d2
    printf "ls_gain_ratio = %.5f\n", (d4 >= d2 ? a4 : a2)
    printf "ls_resid_max_fc = %.4f\n", (r4 >= r2 ? r4 : r2) }'
}

# ls_run ROOT KCMEAS: the three runs in the current folder (header.sp and .spiceinit there, as benches/pfdcp/run.sh
# writes them), then the figures on stdout: ls_w4_ps, ls_w2_ps and ls_figures'. A failed or aborted ngspice run
# (ASAP7 may abort with exit code 0: the log is read), a missing wave or charge, or a refused figure: exit 1.
ls_run() {
  local root=$1 kcmeas=$2 w4 w2 c dts q4 q2 qp
  [ -x "$kcmeas" ] || { echo "ls.sh: no $kcmeas (make meas)" >&2; return 1; }
  w4=$(awk -v t=$ls_tvco_ps 'BEGIN { printf "%.3f", 4 * t }'); w2=$(awk -v t=$ls_tvco_ps 'BEGIN { printf "%.3f", 2 * t }')
  for c in "ls_w4 $w4 1" "ls_w2 $w2 1" "ls_plain $w4 0"; do
    set -- $c
    ls_deck "$1" "$2" "$3" "$root/circuits"
    ngspice -b "$1.sp" > "$1.log" 2>&1 || { echo "ls.sh: ngspice failed on $1.sp" >&2; tail -5 "$1.log" >&2; return 1; }
    if grep -qiE "error|aborted|timestep too small" "$1.log"; then
      echo "ls.sh: $1.log reports a failure: $(grep -iE "error|aborted|timestep too small" "$1.log" | head -n 1)" >&2; return 1
    fi
    [ -s "$1.dat" ] || { echo "ls.sh: $1 wrote no $1.dat" >&2; return 1; }
  done
  dts=$(ls_dts | awk -v s=$ls_nskip '{ for (i = s + 1; i <= NF; i++) printf "%s%s", (i > s + 1 ? "," : ""), $i }')
  q4=$(ls_charges ls_w4 "$kcmeas") && q2=$(ls_charges ls_w2 "$kcmeas") && qp=$(ls_charges ls_plain "$kcmeas") \
    || { echo "ls.sh: kcmeas windows failed on the ls runs" >&2; return 1; }
  echo "ls_w4_ps = $w4"
  echo "ls_w2_ps = $w2"
  ls_figures "$kcmeas" "$dts" "$ls_centre_ps" "$q4" "$q2" "$qp" || { echo "ls.sh: the figures were refused (ls_figures)" >&2; return 1; }
}
