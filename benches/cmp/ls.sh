# benches/cmp/ls.sh: the comparator's deciding edge in the low-spur configuration (sourced by benches/cmp/run.sh,
# its segment ls; its figure step tested by tests/cmp/test_ls_figures.sh, make cmp-ls-test).
#
# With ls = 1 kc_cmp's latch clock is clk XOR ls (circuits/kc_cmp.sp): it must decide on clk's RISING edge, q set
# shortly after it and held through clk's fall until the next rise; with ls = 0 on the falling edge, as before.
# Two decks, one for each ls, the same otherwise: kc_cmp alone (trim 0: oss = 1, code 0; 10 uA into ib), clk at
# 250 MHz with 20 ps edges (rising at 1 + 4k ns, falling at 3 + 4k ns), the inputs vcm +- vd/2 through 10 kOhm (the
# cmp bench's dyn deck), one trial a period: a warm-up at +10 mV, then vd = -1 +1 -1 +1 +1 -1 -1 +1 mV (q toggles at
# six of the eight, three rising and three falling, and holds at two). Each trial's inputs change 1.5 ns before
# its deciding edge (0.5 ns into the reset phase: 0.5 ns after clk's fall with ls = 1, after its rise with ls = 0).
# Deciding edge D_k: the k-th rise (ls = 1) or fall (ls = 0). Read from each deck:
#   - every q edge after the warm-up, from the latest deciding edge before it (kcmeas delay, --trig-edge rise for
#     ls = 1, fall for ls = 0, --max 200 ps): a q edge at the other clock edge lies 2 ns after the latest deciding
#     edge, so kcmeas refuses it; the check wants 6 edges (the trials' toggles) and the earliest at 20 ps or more;
#   - q's level 0.5 ns after D_k, 0.5 ns after the other clock edge (D_k + 2.5 ns) and 50 ps before D_k + 4 ns
#     (ngspice meas at each time): every one must be the trial's decision (q = 1 for vd > 0 with polarity +1, for
#     vd < 0 with -1: the polarity the cmp bench measured before, or KC_CMP_POLARITY), so q holds from one
#     deciding edge to the next.
# Figures (suffix _ls1 for ls = 1, _ls0 for ls = 0): cmp_edge_delay_ps (the worst q edge from its deciding edge at
# |vd| = 1 mV), cmp_edge_delay_min_ps, cmp_edge_count, cmp_edge_levels_ok (1: every level as decided); then
# cmp_ls_delay_minus_plain_ps = cmp_edge_delay_ps_ls1 - cmp_edge_delay_ps_ls0.

# the trials (mV), the warm-up first; the number of q edges they make after the warm-up
cmpls_trials="10 -1 1 -1 1 1 -1 -1 1"
cmpls_edges() { awk -v t="$1" 'BEGIN { n = split(t, a, " "); for (i = 3; i <= n; i++) e += ((a[i] > 0) != (a[i - 1] > 0)); print e + ((a[2] > 0) != (a[1] > 0)) }'; }
# cmpls_dk LS K: the k-th deciding edge's time (ns, mid-edge of the 20 ps ramp)
cmpls_dk() { awk -v l="$1" -v k="$2" 'BEGIN { printf "%.3f", (l == 1 ? 1 : 3) + 4 * k + 0.01 }'; }

# cmpls_deck NAME LS VCM HEADER NETLIST: writes NAME.sp (its wave to NAME.txt, its levels to NAME.log)
cmpls_deck() {
  local name=$1 ls=$2 vcm=$3 header=$4 netlist=$5 k=0 vd pv="" t dk sp="" sn="" n tstop lv
  n=$(wc -w <<< "$cmpls_trials")
  for vd in $cmpls_trials; do
    if [ $k = 0 ]; then sp="0 {vcm+$(awk -v v=$vd 'BEGIN { print v / 2 }')m}"; sn="0 {vcm-$(awk -v v=$vd 'BEGIN { print v / 2 }')m}"
    else
      dk=$(cmpls_dk "$ls" $k)
      t=$(awk -v d=$dk 'BEGIN { printf "%.3f", d - 1.5 }')
      sp="$sp $(awk -v t=$t -v p="$pv" -v v=$vd 'BEGIN { printf "%.3fn {vcm+%gm} %.3fn {vcm+%gm}", t - 0.01, p / 2, t + 0.01, v / 2 }')"
      sn="$sn $(awk -v t=$t -v p="$pv" -v v=$vd 'BEGIN { printf "%.3fn {vcm-%gm} %.3fn {vcm-%gm}", t - 0.01, p / 2, t + 0.01, v / 2 }')"
    fi
    pv=$vd; k=$((k + 1))
  done
  tstop=$(awk -v d="$(cmpls_dk "$ls" $((n - 1)))" 'BEGIN { printf "%.2f", d + 4.1 }')
  {
    echo "* kc_cmp's deciding edge, ls = $ls (benches/cmp/ls.sh)"
    echo ".include $header"
    echo ".include $netlist"
    echo ".param wirescale=${KC_WIRESCALE:-1}"
    echo ".options method=trap"
    echo ".param vcm=$vcm"
    echo "Vdd vdd 0 {vdd}"
    echo "Iib ib 0 10u"
    echo "Cq q 0 1f"
    echo "Vclk clk 0 PULSE(0 {vdd} 1n 20p 20p 1.98n 4n)"
    if [ "$ls" = 1 ]; then echo "Vls ls 0 {vdd}"; else echo "Vls ls 0 0"; fi
    echo "Vos0 os0 0 0"
    echo "Vos1 os1 0 0"
    echo "Vos2 os2 0 0"
    echo "Vos3 os3 0 0"
    echo "Vos4 os4 0 0"
    echo "Voss oss 0 {vdd}"
    echo "Vsp sp 0 PWL($sp)"
    echo "Vsn sn 0 PWL($sn)"
    echo "Rsp sp inp 10k"
    echo "Rsn sn inn 10k"
    echo "Xcmp clk inp inn q ib os0 os1 os2 os3 os4 oss ls vdd 0 kc_cmp"
    echo ".control"
    echo "set noaskquit"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "tran 1p ${tstop}n 0 2p"
    for k in $(seq 1 $((n - 1))); do
      dk=$(cmpls_dk "$ls" $k)
      for lv in "a 0.5" "b 2.5" "c 3.95"; do
        set -- $lv
        echo "meas tran q$1$k find v(q) at=$(awk -v d=$dk -v o=$2 'BEGIN { printf "%.3f", d + o }')n"
      done
    done
    echo "wrdata $name.txt v(clk) v(q)"
    echo ".endc"
    echo ".end"
  } > "$name.sp"
}

# cmpls_figures KCMEAS WAVE LOG LS VDD SFX [POL]: the figures of one deck from its wave (time, v(clk), v(q)) and the
# levels in its log ("qa1 = V", qb, qc for trials 1..8); exit 1 with the reason on stderr, nothing printed, when
# kcmeas delay refuses (a q edge more than 200 ps after its deciding edge, none there, a missing or garbled wave),
# the edges are not the trials' six, the earliest is under 20 ps, or a level is missing, garbled or not the
# trial's decision (POL +1, the default, or -1: q = 1 for vd < 0).
cmpls_figures() {
  local kcmeas=$1 wave=$2 log=$3 ls=$4 vdd=$5 sfx=$6 pol=${7:-1} edge d from want mx mn c
  case $pol in 1|-1) ;; *) echo "ls.sh: the polarity must be 1 or -1, not '$pol'" >&2; return 1 ;; esac
  case $ls in 1) edge=rise ;; 0) edge=fall ;; *) echo "ls.sh: ls must be 0 or 1, not '$ls'" >&2; return 1 ;; esac
  [[ "$vdd" =~ ^0?\.[0-9]+$ ]] || { echo "ls.sh: vdd '$vdd' is not a number of volts below 1" >&2; return 1; }
  [ -f "$log" ] || { echo "ls.sh: no log $log" >&2; return 1; }
  from=$(awk -v d="$(cmpls_dk "$ls" 1)" 'BEGIN { printf "%.6e", (d - 0.5) * 1e-9 }')
  d=$("$kcmeas" delay --wave "$wave" --trig 'v(clk)' --trig-edge $edge --targ 'v(q)' --targ-edge both \
      --from "$from" --max 200e-12 --vth "$(awk -v v=$vdd 'BEGIN { print v / 2 }')" 2>&1) \
    || { echo "ls.sh: ls = $ls, q's edges from clk's ${edge}s: $d" >&2; return 1; }
  want=$(cmpls_edges "$cmpls_trials")
  mx=$(sed -n 's/^delay_max_ps = //p' <<< "$d"); mn=$(sed -n 's/^delay_min_ps = //p' <<< "$d"); c=$(sed -n 's/^count = //p' <<< "$d")
  awk -v mx="$mx" -v mn="$mn" -v c="$c" -v pol=$pol -v w=$want -v l=$ls -v vdd=$vdd -v sfx="$sfx" -v tr="$cmpls_trials" '
    function num(x) { return x ~ /^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$/ }
    /^q[abc][0-9]+ *= / { v = $0; sub(/^[^=]*= */, "", v); sub(/[ \t].*$/, "", v); k = $1; sub(/ .*/, "", k); lvl[k] = v }
    END {
      if (!num(mx) || !num(mn) || !num(c)) { print "ls.sh: ls = " l ": kcmeas delay gave no figures" > "/dev/stderr"; exit 1 }
      if (c + 0 != w) { printf "ls.sh: ls = %d: %d q edges after the warm-up, the trials make %d\n", l, c, w > "/dev/stderr"; exit 1 }
      if (mn + 0 < 20) { printf "ls.sh: ls = %d: a q edge %.2f ps after its deciding edge, under 20 ps\n", l, mn > "/dev/stderr"; exit 1 }
      n = split(tr, t, " ")
      for (k = 2; k <= n; k++) for (j = 1; j <= 3; j++) {
        key = substr("abc", j, 1) (k - 1)
        if (!(("q" key) in lvl) || !num(lvl["q" key])) { print "ls.sh: ls = " l ": no level q" key " in the log" > "/dev/stderr"; exit 1 }
        if ((lvl["q" key] + 0 > vdd / 2) != ((t[k] + 0 > 0) == (pol > 0))) {
          printf "ls.sh: ls = %d: q%s = %s V, against the decision of trial %d (%s mV)\n", l, key, lvl["q" key], k - 1, t[k] > "/dev/stderr"; exit 1 }
      }
      printf "cmp_edge_delay_ps%s = %.2f\ncmp_edge_delay_min_ps%s = %.2f\ncmp_edge_count%s = %d\ncmp_edge_levels_ok%s = 1\n", sfx, mx, sfx, mn, sfx, c, sfx
    }' "$log"
}

# cmpls_run HEADER NETLIST VCM VDD KCMEAS [POL]: both decks in the current folder and their figures on stdout. A failed
# or aborted ngspice run (ASAP7 may abort with exit code 0: the log is read) or a refused figure: exit 1.
cmpls_run() {
  local header=$1 netlist=$2 vcm=$3 vdd=$4 kcmeas=$5 pol=${6:-1} ls out d1 d0
  [ -x "$kcmeas" ] || { echo "ls.sh: no $kcmeas (make meas)" >&2; return 1; }
  for ls in 1 0; do
    cmpls_deck "cmp_ls$ls" $ls "$vcm" "$header" "$netlist"
    ngspice -b "cmp_ls$ls.sp" > "cmp_ls$ls.log" 2> "cmp_ls$ls.err" || { echo "ls.sh: ngspice failed on cmp_ls$ls.sp" >&2; return 1; }
    if cat "cmp_ls$ls.log" "cmp_ls$ls.err" | grep -Eiq "error|aborted|timestep too small|no convergence"; then
      echo "ls.sh: cmp_ls$ls reports a failure: $(cat "cmp_ls$ls.log" "cmp_ls$ls.err" | grep -Ei "error|aborted|timestep too small|no convergence" | head -n 1)" >&2; return 1
    fi
    out=$(cmpls_figures "$kcmeas" "cmp_ls$ls.txt" "cmp_ls$ls.log" $ls "$vdd" "_ls$ls" "$pol") || return 1
    echo "$out"
    eval "d$ls=\$(sed -n 's/^cmp_edge_delay_ps_ls$ls = //p' <<< \"\$out\")"
  done
  awk -v a="$d1" -v b="$d0" 'BEGIN { printf "cmp_ls_delay_minus_plain_ps = %.2f\n", a - b }'
}
