# scripts/ring-search.sh: the open-loop benches' set-up, deck, ngspice runner and search for the ring's operating
# point (band and control voltage for a target frequency), sourced by benches/duty/run.sh and benches/gate/run.sh
# (one copy, not two). It defines functions only.
# openloop_setup (root, corner, dir and fail set; cwd = dir): the corner header (header: $SIGNOFF_HEADER, or
#   scripts/header.sh CORNER into header.sp), vdd and vth (vdd / 2) from it, the leaf blocks' netlist
#   (netlist = dir/leaves.sp: a copy of $SIGNOFF_NETLIST, or circuits/kc_ring.sp, kc_buf.sp and kc_div.sp), each
#   of the three checked in it, kc_div's input stage (div_front.sp, benches/osc/div_front.sh); cpu.txt emptied.
# openloop_deck NAME NETLIST BAND VC TSTOP_NS IC VECTORS LOAD EN NOTE: the open-loop deck on stdout: kc_ring at
#   vca = vcb = VC and band BAND, kc_buf into LOAD plus one wire load, its enable en from the source value EN (a
#   DC value or a PWL) with the comment NOTE, kc_div's input stage, wire loads on op and on, each block on its own
#   supply, .ic IC, trap and KLU, the largest step tmax, wrdata of VECTORS into dir/NAME.txt (bench_script names
#   the bench in the title line).
# Before calling the rest, the caller sets:
#   bench_label  the bench's name in messages ("duty bench"); fail MESSAGE, the caller's error exit
#   kcmeas vth dir tmax       kcmeas's path, the threshold (vdd / 2), the run folder (cwd), the largest step
#   vlo vhi vmid ftol search_ns first_ns   the control window, the search's tolerance and run lengths
#   netlist      the leaf blocks' netlist the search runs on
#   deck NAME NETLIST BAND VC TSTOP_NS IC VECTORS   the caller's open-loop deck on stdout
#   search_sig   the wrdata column whose rising edges give the frequency (default out: kc_buf's output, which
#                runs only with its enable on; the gate bench, whose enable is low while it searches, reads
#                xbuf.xa, the buffer's first inversion of ip, which runs whenever the ring does)
#   search_prefix  the run names' prefix (default search: search01, search02, ...)
# and files cpu.txt (one line a ngspice run: name, user, sys), search.txt and reruns.txt, which it appends to.
# ring_search FTARGET then sets band, v0 (V), f0 (GHz, its last run's), at_target (1 within ftol), last (the
# last run's name, at band and v0), start_ic (that run's last state as .ic assignments) and fest (= f0).
# The steps (moved here unchanged from benches/duty/run.sh, where they were written; benches/duty/README.md):
# open-loop transients of ring, buffer and divider input stage, each started from the last state of the run
# before (the first from a kick), at the control window's centre: a bisection over the band code for the lowest
# band whose frequency reaches FTARGET, then of it and the band below, the one nearer FTARGET; then the secant
# rule on vca = vcb inside the control window to ftol of FTARGET. If the window's end is reached first, the bench
# runs at that end and says so on stderr (at_target = 0).

openloop_setup() {
  local leaf
  if [ -n "${SIGNOFF_HEADER:-}" ]; then
    header=$SIGNOFF_HEADER
  else
    bash "$root/scripts/header.sh" "$corner" > header.sp || fail "no header for corner $corner"
    header=$dir/header.sp
  fi
  vdd=$(sed -n 's/^\.param vdd *= *\([0-9.]*\).*/\1/p' "$header" | tail -n 1)
  [ -n "$vdd" ] || fail "the header $header sets no vdd"
  vth=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
  # the netlist of the leaf blocks: ring, buffer, divider (a copy in the run folder: the duty bench's seeds rewrite copies)
  netlist=$dir/leaves.sp
  if [ -n "${SIGNOFF_NETLIST:-}" ]; then
    cp "$SIGNOFF_NETLIST" "$netlist"
  else
    : > "$netlist"
    for leaf in kc_ring kc_buf kc_div; do
      [ -f "$root/circuits/$leaf.sp" ] || fail "no $root/circuits/$leaf.sp"
      cat "$root/circuits/$leaf.sp" >> "$netlist"
    done
  fi
  for leaf in kc_ring kc_buf kc_div; do
    grep -Eiq "^\.subckt +$leaf( |$)" "$netlist" || fail "the netlist holds no $leaf"
  done
  bash "$root/benches/osc/div_front.sh" "$netlist" > div_front.sp || fail "no input stage of kc_div in the netlist"
  : > cpu.txt
}

openloop_deck() {
  local name=$1 net=$2 band=$3 vc=$4 tstop=$5 ic=$6 vecs=$7 load=$8 en=$9 note=${10} k
  cat <<END
* kiloclock-fracn $bench_label: $name, corner $corner, band $band, vca = vcb = $vc V, load $load ($bench_script)
.include $header
.include $net
.include $dir/div_front.sp
.param wirescale=${KC_WIRESCALE:-1}
* supplies, one a budget line
Vs_ring vdd_ring 0 {vdd}
Vs_buf vdd_buf 0 {vdd}
Vs_div vdd_div 0 {vdd}
Vvca vca 0 $vc
Vvcb vcb 0 $vc
* $note
Ven en 0 $en
END
  for k in 0 1 2 3; do echo "Vb$k b$k 0 $( [ $(( (band >> k) & 1 )) = 1 ] && echo '{vdd}' || echo 0 )"; done
  cat <<END
xring vca vcb b0 b1 b2 b3 op on vdd_ring 0 kc_ring
xbuf op on en out vdd_buf 0 kc_buf
xdiv op on vdd_div 0 kc_div_front
Cw_op op 0 {0.15f*wirescale*cspread}
Cw_on on 0 {0.15f*wirescale*cspread}
Cload out 0 {$load+0.15f*wirescale*cspread}
.ic $ic
.options method=trap klu
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 1p ${tstop}n 0 $tmax
wrdata $dir/$name.txt $vecs
.endc
.end
END
}

# ngrun NAME: ngspice on NAME.sp (log NAME.log; CPU user + sys appended to cpu.txt). Fails on a non-zero exit,
# an error or abort in the log (ASAP7 aborts with exit code 0), or no data. Reruns, each noted in reruns.txt:
# an operating point that fails, with .options noopiter; a KLU deck that still fails, with the sparse solver;
# a "timestep too small" at a largest step above 2 ps, at 2 ps.
ngrun_once() {
  local n=$1 t
  t=$( { TIMEFORMAT='%U %S'; time ngspice -b "$n.sp" > "$n.log" 2>&1; } 2>&1 ) || { echo "$n $t" >> cpu.txt; return 1; }
  echo "$n $t" >> cpu.txt
  ! grep -Eiq 'aborted|timestep too small|^error|no convergence|source stepping failed|unknown model|unable to find|could not find' "$n.log" || return 1
  grep -q 'No. of Data Rows' "$n.log" && [ -s "$n.txt" ]
}
ngrun() {
  local n=$1 try
  for try in plain noopiter sparse step2; do
    case $try in
      plain) ;;
      noopiter) grep -Eq 'Transient op failed|initial timepoint|iteration limit' "$n.log" || continue
                sed -i 's/^\(\.options .*\)$/\1 noopiter/' "$n.sp" ;;
      sparse) grep -Eq '^\.options .* klu( |$)' "$n.sp" || continue
              sed -i -E 's/^(\.options .*) klu( |$)/\1\2/' "$n.sp" ;;
      step2) grep -Eiq 'timestep too small' "$n.log" && grep -q "^tran 1p .* 0 $tmax\$" "$n.sp" && [ "$tmax" != 2p ] || continue
             sed -i "s/^\(tran 1p .* 0 \)$tmax\$/\12p/" "$n.sp" ;;
    esac
    [ $try = plain ] || { echo "$n: rerun ($try)" >> reruns.txt; mv "$n.log" "$n.$try-before.log"; }
    rm -f "$n.txt"
    ngrun_once "$n" && return 0
  done
  echo "$bench_label: ngspice failed on $dir/$n.sp (see $dir/$n.log)" >&2
  return 1
}

# state_ic WAVE: .ic assignments for every node of ring, buffer and divider stage and the nets between them at
# the last time point of a wrdata file written with `all`
state_ic() {
  awk 'NR == 1 { for (i = 1; i <= NF; i++) name[i] = $i; next } { for (i = 1; i <= NF; i++) last[i] = $i }
    END { for (i = 2; i <= NF; i++) { n = name[i]; if (n ~ /#/) continue
            if (n ~ /^x(ring|buf|div)\./ || n == "op" || n == "on" || n == "out") printf "v(%s)=%s ", n, last[i] } }' "$1"
}
# freq_last WAVE N: kcmeas freq on the column $search_sig over the last N periods of the file (fewer if it holds fewer)
freq_last() {
  local e n=$2 sig=${search_sig:-out}
  e=$("$kcmeas" edge --wave "$1" --sig "$sig" --vth "$vth" --nth 1 | sed -n 's/^edges = //p') || return 1
  [ -n "$e" ] && [ "$e" -ge 3 ] || { echo "$bench_label: fewer than 3 rising edges at $sig in $1" >&2; return 1; }
  [ $((e - 1)) -ge "$n" ] || n=$((e - 1))
  "$kcmeas" freq --wave "$1" --sig "$sig" --vth "$vth" --skip $((e - 1 - n)) --cycles "$n"
}
fig() { sed -n "s/^$1 = //p" "$2" | head -n 1; }

ic="" nrun=0 log=""
declare -A fband
search_run() {  # search_run BAND VC -> sets f (GHz) and ic (the run's last state)
  local band=$1 vc=$2 name kick t
  nrun=$((nrun + 1)); name=$(printf '%s%02d' "${search_prefix:-search}" $nrun)
  if [ -z "$ic" ]; then
    # the first run: the ring's outputs held apart at the operating point, kicks tried in a fixed order
    for kick in 1:0 0.6:0.4 0.7:0.3; do
      deck "$name" "$netlist" "$band" "$vc" "$first_ns" "v(op)={${kick%:*}*vdd} v(on)={${kick#*:}*vdd}" all > "$name.sp"
      ngrun "$name" 2> "$name.err" && { rm -f "$name.err"; echo "$name: started from kick $kick" >> reruns.txt; break; }
      mv "$name.log" "$name.kick${kick/:/_}.log"
    done
    [ -f "$name.err" ] && fail "no kick started the ring (see $dir/$name.kick*.log)"
  else
    deck "$name" "$netlist" "$band" "$vc" "$search_ns" "$ic" all > "$name.sp"
    ngrun "$name" || fail "the search run $name failed"
  fi
  freq_last "$name.txt" 5 > "$name.fig" || fail "kcmeas freq failed on $dir/$name.txt"
  f=$(fig freq_ghz "$name.fig")
  ic=$(state_ic "$name.txt")
  [ -n "$ic" ] || fail "the search run $name gave no node voltages"
  log="$log band $band, $vc V: $f GHz;"
  echo "$name band=$band vc=$vc f_ghz=$f" >> search.txt
  last=$name last_band=$band last_vc=$vc
}

ring_search() {  # ring_search FTARGET: band, v0, f0, at_target, last, start_ic, fest (above)
  local ftarget=$1 blo=0 bhi=15 b va fa vb fb step
  fband=() log=""
  # the lowest band whose frequency at the window's centre reaches ftarget (15 if none does): a bisection
  search_run 15 "$vmid"; fband[15]=$f
  if awk -v f="$f" -v t=$ftarget 'BEGIN { exit !(f >= t) }'; then
    while [ $((bhi - blo)) -gt 0 ]; do
      b=$(( (blo + bhi) / 2 ))
      search_run $b "$vmid"; fband[$b]=$f
      if awk -v f="$f" -v t=$ftarget 'BEGIN { exit !(f >= t) }'; then bhi=$b; else blo=$((b + 1)); fi
    done
  fi
  band=$bhi
  # of that band and the one below, the one whose centre frequency is nearer ftarget (in ratio)
  if [ "$band" -gt 0 ] && awk -v f="${fband[$band]}" -v t=$ftarget 'BEGIN { exit !(f >= t) }'; then
    b=$((band - 1))
    [ -n "${fband[$b]:-}" ] || { search_run $b "$vmid"; fband[$b]=$f; }
    band=$(awk -v fa="${fband[$b]}" -v fb="${fband[$band]}" -v t=$ftarget -v a=$b -v b=$band \
      'BEGIN { ea = log(t / fa); eb = log(fb / t); print (ea < eb) ? a : b }')
  fi
  # the band's run at the centre (again unless the last run was it: the state then holds this band)
  [ "$last_band" = "$band" ] && [ "$last_vc" = "$vmid" ] || search_run "$band" "$vmid"
  va=$vmid fa=$f
  # the secant rule on vc inside the window; the second point 30 mV toward the target
  vb=$(awk -v f="$fa" -v t=$ftarget 'BEGIN { printf "%.4f", (f < t) ? 0.38 : 0.32 }')
  search_run "$band" "$vb"; fb=$f
  v0=$vb f0=$fb at_target=0
  for step in 1 2 3 4 5; do
    if awk -v f="$f0" -v t=$ftarget -v e=$ftol 'BEGIN { d = f / t - 1; exit !(d < e && d > -e) }'; then at_target=1; break; fi
    v0=$(awk -v a="$va" -v b="$vb" -v fa="$fa" -v fb="$fb" -v t=$ftarget -v lo=$vlo -v hi=$vhi 'BEGIN {
      if (fb == fa) exit 1; v = b + (t - fb) * (b - a) / (fb - fa)
      if (v < lo) v = lo; if (v > hi) v = hi; printf "%.4f", v }') \
      || fail "the ring's frequency does not move with its control voltage ($log)"
    if [ "$v0" = "$vb" ]; then break; fi     # pinned at the window's end, already run there
    search_run "$band" "$v0"; f0=$f
    va=$vb fa=$fb vb=$v0 fb=$f0
  done
  if [ $at_target = 0 ]; then
    awk -v f="$f0" -v t=$ftarget -v e=$ftol 'BEGIN { d = f / t - 1; exit !(d < e && d > -e) }' && at_target=1
  fi
  [ $at_target = 1 ] || echo "$bench_label: $ftarget GHz not reached inside the control window at $corner: band $band at $v0 V runs at $f0 GHz ($log)" >&2
  # the run the bench's own runs start from is the last search run, at (band, v0)
  grep -q "vca = vcb = $v0 V" "$last.sp" && grep -q "band $band," "$last.sp" || fail "the last search run is not at band $band, $v0 V"
  start_ic=$ic
  fest=$f0
}
