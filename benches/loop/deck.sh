# benches/loop/deck.sh: the whole-loop deck of kiloclock-fracn, sourced by the loop bench (benches/loop/run.sh),
# the one bench that runs it. Every run makes its own preset and loop in its own folder: benches share no
# results and write no cache.
#
# Use: set corner (tt|ss|ff) and dir (the run folder, made and entered by deck_setup), then
#   deck_setup            header, leaf netlist, the logic library copied into the folder
#   deck_band FIT         the band: kcsim's band search on the bench's own fit at the word (KC_BAND by hand)
#   deck_preset           the open-loop preset runs: V0 for the target frequency, the divider's edges, the snapshot
#   deck_loop CYCLES      writes and runs loop.sp: the closed loop for CYCLES reference cycles from the
#                         modulated edge R3 (20 ps phase step there), wave in loop.txt
#   deck_figures WINDOW   kcmeas loop over the last WINDOW cycles (figures.txt, phase.csv)
#
# The word: $word (run.sh --word; 16.4 unless set, the sign-off's), 12.8..19.2: NINT and FRAC from it (deck_setup).
# Development overrides (refused under the sign-off command): KC_CIRCUITS (a folder of leaf .sp files and
# kc_analog.sp; default circuits/), KC_LOGIC_SO (default build/logic/kc_logic.so), KC_BEHAVIOURAL, KC_BAND.
# KC_TMAX sets the largest time step of the transients (by default 2p at tt (4p for the segmented quantizer's loop),
# 4.8p at ss, 2p at ff: deck_setup).
# KC_PRESET_TABLE=1: the preset's second voltage from the ring table at 16.4 too (deck_preset; a trial of it).
#
# Steps, all counted, none timed:
#  1. Preset. The band code is the one the logic's own band search picks in the model on this bench's fit
#     (deck_band: kcsim's cold start at the word, calibration off, trim 16, the band it locks in). Open-loop
#     runs of the same ring, buffer and divider at two control voltages (0.33 V, then 0.37 V at 16.4 and the fit's
#     ring table's voltage for the target at the other words) give the control voltage V0 for word x 250 MHz (4.1 GHz at 16.4) by the secant
#     rule (repeated to 30 ppm); the last of them, at V0, gives a divider edge and, 1.5 ns
#     after it, a snapshot of every node of ring, buffer and divider, from which the loop starts; the loop's
#     open-loop twin gives the divider's edges R0..R2 with every load of the loop (R3 extrapolated).
#  The modulator (modulator=mash|sq, from run.sh --modulator): with sq, CTRL bit 6 and eleven reset cycles R0..R10
#  in place of three (R11 is the first modulated edge: the segmented quantizer's pipeline); "R3" below is then
#  R11, and the reference's edges at R3..R10 are extrapolated from the twin's R1 and R2 as R3 is (deck_setup, ntwin).
#  2. The loop. Every filter node (both halves: lfa, za, cala and lfb, zb, calb) at V0 (less the jump the logic's
#     first outputs give it); kc_cp's floating nodes (us, ud, nd, ns) where the pump holds them between pulses
#     (the twin's, less the same jump: deck_preset, docs/failures/loop-start-pump-nodes-op.md); DAC trim 16 (nominal).
#     The logic's reset cycles R0..R2 (m = nint, no cancellation yet) each meet a reference edge at the same
#     instant (zero phase error, so no pump charge: docs/failures/loop-start-charge-on-c2.md); the reference
#     edge that meets R3, the first modulated divider edge, comes pe0 = 20 ps before it, and from there the
#     reference runs at 250 MHz. So the loop starts at R3 locked in frequency, the filter at rest, with a clean
#     20 ps phase step (divider late). With ls = 1 (loop_sq: the low-spur configuration) every one of those
#     reference edges comes pe_ls earlier (deck_ls_pe: the loop's operating phase there, where the charge a period
#     I_up (pe + tr) - I_dn W is zero), so the reset cycles meet the loop at its operating point and R3 (R11) at
#     pe_ls + 20 ps.
#  3. Figures: build/meas/kcmeas loop over the last cycles: the phase-error series and the figures as measured
#     (figures_raw.txt), then with the modulator's pattern E * Tvco taken out of every cycle (figures.txt, which
#     the bench prints, the raw ones beside it as raw_): locked (criterion in README.md), spe_mean_ps,
#     phase_final_ps, the power of each budget line.

fail() { echo "${bench_name:-loop bench}: $*" >&2; exit 1; }

# kc_cp's nodes that float while the pump is idle (deck_setup checks them against the netlist; deck_preset starts
# them where the pump leaves them between pulses)
pump_float="us ud nd ns"

deck_setup() {
  root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
  # The word (run.sh --word, by hand, checked before the run folder is made; the sign-off's is 16.4): NINT =
  # floor(word), FRAC = round(65536 (word - NINT)), as kcsim does (model/loop.cpp); 16.4 gives 16 + 26214/65536
  # = 16.39999 -> 4.0999985 GHz, 19.199 gives 19 + 13042/65536, 12.8 gives 12 + 52429/65536.
  word=${word:-16.4}
  [[ $word =~ ^[0-9]+(\.[0-9]+)?$ ]] || fail "the word must be a number 12.8..19.2, got '$word'"
  awk -v w=$word 'BEGIN { exit !(w >= 12.8 && w <= 19.2) }' || fail "the word must be 12.8..19.2 (3.2 to 4.8 GHz), got $word"
  read -r nint frac < <(awk -v w=$word 'BEGIN { n = int(w); f = w - n; r = int(f * 65536 + 0.5)
    if (r >= 65536) { n++; r -= 65536 }; print n, r }')
  behavioural=${KC_BEHAVIOURAL:-}
  kcmeas=$root/build/meas/kcmeas
  circuits=${KC_CIRCUITS:-$root/circuits}
  logic_so=${KC_LOGIC_SO:-$root/build/logic/kc_logic.so}
  # The largest time step: 4.8 ps at tt and ss (51 steps a 4.1 GHz period; the notes on this machine's traps ask for 50
  # steps a cycle for frequency with trap), 3 ps at ff. History: 2 ps everywhere, then 4 ps at tt and ss (every loop
  # figure within 0.25 ps of the 2 ps runs, about 35% less CPU; docs/failures/loop-step-4ps-ff.md), then, for
  # CI's CPU budget, 4.8 ps: against 4 ps, the same deck and start at ss moved step_error_pct from 13.3 to 12.2%
  # and at tt spe_mean_ps by about 1 ps (docs/loop.md, "The whole loop"), for 29% less CPU a cycle at tt. At ff
  # (-40 C, the fastest edges) 4 and 4.5 ps stop with "timestep too small" inside the loop's transient (at 91 ns
  # and 13 ns); 3 ps ran once its twin's operating point was given noopiter (ngspice_op below;
  # docs/failures/loop-op-ff-noopiter.md). A run that stops so at a step above 2 ps is rerun once at 2 ps.
  # At tt 4 ps since the issue "Every transistor on the kit's one 20 nm gate": on its circuits the loop at tt
  # stopped with "timestep too small" at 4.8 ps, at 120 ns under KLU and at 36 ns with the sparse solver (CI's
  # run of 90e2ab1; the segmented quantizer's loop at tt under KLU too), and ran to its end at 4 ps with either
  # solver (the same deck by hand, 54,8xx time points; docs/failures/loop-tt-timestep-20n.md).
  # At ff 2 ps since the issue "A low-spur configuration": on its circuits (kc_pfd's ls gates, kc_cmp's clock XOR) the
  # plain loop at ff stopped with "timestep too small" at 158.2 ns at 3 ps under both KLU and the sparse solver (CI's
  # run of aa17e04: 1120 and 1002 s of transient lost before the 2 ps rerun; docs/failures/loop-ff-3ps-ls-circuits.md).
  # The plain loop at tt at 2 ps since the issue "A clock an SoC can plug in": with kc_buf's output gate (its two
  # flops and clock-alive detector) the plain loop's deck at tt stopped with "timestep too small" at 8.35 ns at 4 ps
  # (CI's run of b9e673d), and its rerun at 2 ps after presets and a twin at 4 ps started the loop off its lock point
  # (step_error_pct 96.7%, fdiv_err_ppm 120: the failure of docs/failures/loop-twin-step-mismatch.md again;
  # docs/failures/loop-tt-4ps-gate.md). So presets, twin and loop run at 2 ps there from the start; the segmented
  # quantizer's loop at tt ran to its end at 4 ps in the same CI run and keeps it.
  case $corner:${modulator:-mash} in
    ff:*|tt:mash) tmax=${KC_TMAX:-2p} ;;
    tt:*) tmax=${KC_TMAX:-4p} ;;
    *) tmax=${KC_TMAX:-4.8p} ;;
  esac
  if [ -n "${SIGNOFF_DIR:-}" ]; then
    [ -z "$behavioural" ] || fail "behavioural blocks are never signed off"
    [ -z "${KC_CIRCUITS:-}${KC_LOGIC_SO:-}${KC_BAND:-}${KC_TMAX:-}${KC_PRESET_TABLE:-}" ] || fail "development overrides (KC_CIRCUITS, KC_LOGIC_SO, KC_BAND, KC_TMAX, KC_PRESET_TABLE) are never signed off"
  fi
  [ -x "$kcmeas" ] || fail "no $kcmeas: run 'make build' first"
  [ -f "$logic_so" ] || fail "no $logic_so: run 'make build' first"
  [ -f "$circuits/kc_analog.sp" ] || fail "no $circuits/kc_analog.sp"
  command -v ngspice >/dev/null || fail "ngspice is not on PATH"
  if [ -z "${SIGNOFF_DIR:-}" ]; then
    export SPICE_USERINIT_DIR=$root/build/spice
    [ -s "$SPICE_USERINIT_DIR/.spiceinit" ] || fail "no (or an empty) $SPICE_USERINIT_DIR/.spiceinit: run 'make spiceinit'"
  fi
  mkdir -p "$dir"
  cd "$dir"
  rm -f kc_logic.so; cp "$logic_so" kc_logic.so    # a copy: a rebuild during the run must not touch the library ngspice has loaded

  # ---- header: models, temperature, vdd, rspread, cspread
  if [ -n "${SIGNOFF_HEADER:-}" ]; then
    header=$SIGNOFF_HEADER
  else
    bash "$root/scripts/header.sh" "$corner" > header.sp
    header=$dir/header.sp
  fi
  vdd=$(sed -n 's/^\.param vdd=\([0-9.]*\).*/\1/p' "$header" | tail -n 1)
  [ -n "$vdd" ] || fail "the header $header sets no vdd"
  vth=$(awk -v v=$vdd 'BEGIN { print v / 2 }')

  # ---- netlist of the leaf blocks
  local leaves="kc_pfd kc_cp kc_dac kc_lf kc_ring kc_div kc_cmp kc_bias kc_buf" leaf short src
  if [ -n "${SIGNOFF_NETLIST:-}" ]; then
    netlist=$SIGNOFF_NETLIST
  else
    netlist=$dir/netlist.sp
    : > "$netlist"
    for leaf in $leaves; do
      short=${leaf#kc_}
      src=$circuits/$leaf.sp
      if [ "$behavioural" = 1 ] || [[ " $behavioural " == *" $short "* ]]; then
        # kc_lf is R and C only; the divider has no behavioural stand-in (docs/failures/two-cosim-libraries.md)
        case $leaf in kc_lf|kc_div) ;; *) src=$circuits/behavioural/$leaf.sp ;; esac
      fi
      [ -f "$src" ] || fail "no $src"
      cat "$src" >> "$netlist"
    done
  fi

  # kc_analog (the level above the leaves, included by the loop deck itself) copied into the run folder at the
  # start, as the leaves are, so that an edit during the run cannot reach the deck
  cp "$circuits/kc_analog.sp" "$dir/kc_analog.sp"

  # The pump's floating nodes (deck_preset, the pump's start): kc_cp's switched legs' nodes us, ud (up: between
  # the switch and the source, between the source and the steered cascodes) and ns, nd (the same on the dn leg),
  # which no device holds while the pump is idle. The behavioural pump has none; a kc_cp with some but not all of
  # them (a redraw that renamed a node) fails here, so that no node is left at its operating point unnoticed.
  local cp_nodes n found=0
  cp_nodes=$(sed -n '/^\.subckt kc_cp /,/^\.ends/p' "$netlist" | awk '/^[NnMm]/ { for (i = 2; i <= 5; i++) print $i }' | sort -u)
  pump_ic_nodes=""
  for n in $pump_float; do
    if grep -qx "$n" <<< "$cp_nodes"; then found=$((found + 1)); pump_ic_nodes="$pump_ic_nodes${pump_ic_nodes:+ }xa.xcp.$n"; fi
  done
  [ $found = 0 ] || [ $found = "$(wc -w <<< "$pump_float")" ] \
    || fail "kc_cp has only $found of the pump's floating nodes ($pump_float): name the redrawn pump's nodes in pump_float (deck.sh)"

  # ---- the secant's two first control voltages (the band comes from deck_band)
  case $corner in tt|ss|ff) ;; *) fail "unknown corner $corner" ;; esac
  # va: the first preset run's control voltage, fixed a corner (its operating point, from a kick, converged at
  # 0.33 V at every corner: docs/failures/loop-step-2ps-op.md); the second, vb: vb_old = 0.37 V at the sign-off's
  # word 16.4, from the fit's ring table at the other words (deck_preset).
  va=0.33 vb_old=0.37 band=""
  trim=16
  pe0=20e-12                           # the phase step the loop starts from (divider late), at R3
  # The modulator mode (run.sh --modulator; docs/registers.md, CTRL bit 6 sq): mash (the reset default) or sq,
  # the segmented quantizer. CTRL = cancel_en | manual | band, trim and os overrides (61), | 64 with sq. The
  # reset cycles (m = nint, d = 0): R0..R2 with the MASH (R3 is modulated edge 0), R0..R10 with the segmented
  # quantizer, whose pipeline of eight stages takes eight more divider steps to its first output (logic/README.md,
  # kc_segq's header: R11 is modulated edge 0). In both the reference meets every reset cycle's edge and the
  # step starts at the first modulated edge, R$nreset.
  # With sq the loop runs in the low-spur configuration (CTRL bit 7 ls, docs/registers.md "CTRL.ls"): CTRL = 253
  # (ls | 125), kc_pfd's dn held on while kc_div's DAC pulse en is high (kc_pfd's header), so the loop settles at a
  # phase pe_ls (deck_ls_pe, below) with the reference first, not at pe ~ 0; the MASH's bench stays plain (ls = 0).
  case ${modulator:-mash} in
    mash) ctrl=61 nreset=3 sq_note="" ls_on=0 ;;
    sq)   ctrl=253 nreset=11 sq_note=", the segmented quantizer (CTRL bit 6) in the low-spur configuration (CTRL bit 7 ls)" ls_on=1 ;;
    *) fail "the modulator must be mash or sq, got '$modulator'" ;;
  esac
  pe_ls=0                              # the low-spur operating phase (s), set by deck_ls_pe with ls = 1
  # The open-loop twin's own divider edges, in both modes: R0..R2 (ntwin = 3; the twin runs to 1.5 ns past R2);
  # R3..R$nreset are extrapolated, R(k) = R2 + (k - 2)(R2 - R1) (deck_preset). The twin's ring is held at V0 by a
  # source, so its divider edges are periodic: in CI's run of 1f3ead5 at tt (loop_sq, whose twin then ran to
  # R10 + 1.5 ns: 42.9 ns, 12,334 steps, 464 s of CPU) the extrapolation missed the twin's own R3..R10 by +0.105,
  # -0.056, -0.158, -0.092, -0.118, -0.138, -0.092, -0.106 ps (its intervals 3902.38 to 3902.65 ps). The short
  # twin of the same deck at tt (by hand, 2026-12-21): 11.7 ns, 3,398 steps, 91 s, and R0..R2 and the start's
  # charge the same to every printed digit as that long twin's (R11 0.12 ps later than its R10 + (R10 - R9)).
  ntwin=3
  # w4 (the DAC pulse's length, dout[58] = the sq field), ls (dout[59], the low-spur bit) and oe (dout[60], the
  # output enable) from the logic when its output vector has them: 59 bits ([58:0]) w4, 60 bits ([59:0]) ls and w4,
  # 61 bits ([60:0]) oe, ls and w4
  logic_w4=0 logic_ls=0 logic_oe=0
  if grep -Eq 'output +(wire|logic) +\[60:0\] +dout' "$root/logic/kc_logic.sv"; then logic_w4=1 logic_ls=1 logic_oe=1
  elif grep -Eq 'output +(wire|logic) +\[59:0\] +dout' "$root/logic/kc_logic.sv"; then logic_w4=1 logic_ls=1
  elif grep -Eq 'output +(wire|logic) +\[58:0\] +dout' "$root/logic/kc_logic.sv"; then logic_w4=1; fi
  [ "${modulator:-mash}" = mash ] || [ $logic_w4 = 1 ] || fail "the logic has no w4 (dout[58]): no segmented quantizer mode"
  [ "$ls_on" = 0 ] || [ $logic_ls = 1 ] || fail "the logic has no ls (dout[59]): no low-spur configuration"
  fref=250e6
  nfrac=$(awk -v n=$nint -v f=$frac 'BEGIN { printf "%.9f", n + f / 65536 }')
  ftarget=$(awk -v n=$nfrac -v r=$fref 'BEGIN { printf "%.9e", n * r }')
}

# deck_band FIT: the band the transistor loop starts in, from the logic's own band search in the model on this
# bench's fit: kcsim's cold start at the word with the calibration off, trim 16 and no DAC mismatch (the
# deck's DAC state), 20 us; the band it locks in (band = ..., lock = 1) and its lock voltage vc_lock_v, printed
# for the record beside the transistor run's V0. By hand KC_BAND sets the band instead (never signed off).
deck_band() {
  local fit=$1 kcsim=$root/build/kcsim out
  fit_file=$fit                        # the preset reads its ring table (deck_preset, pre_tstop)
  if [ -n "${KC_BAND:-}" ]; then
    [[ $KC_BAND =~ ^([0-9]|1[0-5])$ ]] || fail "KC_BAND must be 0..15, got '$KC_BAND'"
    band=$KC_BAND band_from="KC_BAND (by hand)" band_vlock=""
    return 0
  fi
  [ -x "$kcsim" ] || fail "no $kcsim: run 'make build' first"
  out=$dir/band_search.txt
  "$kcsim" --fit "$fit" --fcw "$nfrac" --cal off --time-us 20 --quiet > "$out" 2> "$dir/band_search.err" \
    || fail "kcsim's band search failed on $fit: $(tail -n 1 "$dir/band_search.err")"
  band=$(sed -n 's/^band = //p' "$out" | head -n 1)
  band_vlock=$(sed -n 's/^vc_lock_v = //p' "$out" | head -n 1)
  [ "$(sed -n 's/^lock = //p' "$out" | head -n 1)" = 1 ] || fail "kcsim's band search did not lock (see $out)"
  [[ $band =~ ^([0-9]|1[0-5])$ ]] || fail "kcsim's band search gave no band 0..15 (see $out)"
  band_from="kcsim's band search on this bench's fit (band_search.txt)"
  [ "$ls_on" = 1 ] || return 0
  # The low-spur configuration: the DAC's trim preset where the background calibration would take it (the deck runs
  # in manual mode, no calibration). With ls the pump's charge for E is I_up times d(pe)/dE, about 2% below
  # I_up E Tvco (docs/failures/ls-g-truth-at-vc.md), and kc_dac's trim 16 is some 3% strong against the pump at
  # the corners (kc_dac's header, benches/dac/mismatch.sh): at trim 16 the uncancelled residue of the quantizer's
  # white running sum wandered the phase by 5.88 ps over the lock window's two halves (docs/failures/
  # loop-sq-ls-drift.md). kcsim on this bench's fit in the quantizer's mode with ls, the calibration off (trim 16),
  # prints the run's own g at trim 16 (g_final: the DAC's charge for E over the pump's, from the run's charges); the
  # trim's ratios are kc_dac's fin ratios, (218 + 4 t) / 282 of trim 16's (kc_dac's header, exact by construction),
  # so the preset is the t nearest 282 / g - 218 over 4 (clamped to 0..31).
  out=$dir/ls_trim.txt
  "$kcsim" --fit "$fit" --fcw "$nfrac" --modulator sq --lowspur on --cal off --time-us 20 --quiet > "$out" \
    2> "$dir/ls_trim.err" || fail "kcsim's run for the trim preset failed on $fit: $(tail -n 1 "$dir/ls_trim.err")"
  [ "$(sed -n 's/^lock = //p' "$out" | head -n 1)" = 1 ] || fail "kcsim's run for the trim preset did not lock (see $out)"
  ls_g16=$(sed -n 's/^g_final = //p' "$out" | head -n 1)
  awk -v g="$ls_g16" 'BEGIN { exit !(g > 0.8 && g < 1.25) }' || fail "kcsim's g at trim 16 is '$ls_g16' (see $out): not 0.8..1.25"
  trim=$(awk -v g="$ls_g16" 'BEGIN { t = (282 / g - 218) / 4; t = int(t + 0.5); if (t < 0) t = 0; if (t > 31) t = 31; print t }')
}

bit() { echo $(( ($1 >> $2) & 1 )); }

# log_ok LOG TSTOP_S: the log shows no error or abort. One abort is let through: "Timestep too small" at the
# run's last time point itself (seen once at ss, at 26 ns exactly: an event of the bridges at tstop), when the
# data reach tstop; it is noted in aborts.txt.
log_ok() {
  local log=$1 t
  grep -Eiq 'aborted|timestep too small|^error|source stepping failed|no convergence' "$log" || return 0
  t=$(sed -n 's/.*Timestep too small; time = \([0-9.eE+-]*\),.*/\1/p' "$log" | head -n 1)
  [ -n "$t" ] || return 1
  awk -v t=$t -v s=$2 'BEGIN { exit !(t - s < 1e-12 && s - t < 1e-12) }' || return 1
  grep -Eq 'No. of Data Rows : [1-9]' "$log" || return 1
  [ "$(grep -Eic 'timestep too small' "$log")" -le 2 ] || return 1
  echo "$log: timestep too small at tstop ($t s), data complete" >> aborts.txt
}
# seconds of an ngspice time such as 26n or 1.2e-08
secs() { awk -v x="$1" 'BEGIN { m = 1; if (x ~ /n$/) { m = 1e-9; sub(/n$/, "", x) } else if (x ~ /p$/) { m = 1e-12; sub(/p$/, "", x) }; printf "%.6e", x * m }'; }

# op_failed LOG: the log shows that the transient's operating point failed (ngspice then exits non-zero)
op_failed() { grep -Eq 'Transient op failed|initial timepoint' "$1"; }

# ngspice_op DECK LOG: runs one deck; when its operating point fails, reruns it once with `.options noopiter`
# (gmin stepping from the start instead of plain Newton iterations first). At ff (-40 C) the loop's operating
# point, every node of ring, buffer and divider held at a snapshot and the filter at V0, failed so (plain
# Newton, gmin and source stepping) for one snapshot and converged with noopiter
# (docs/failures/loop-op-ff-noopiter.md). Returns ngspice's exit status of the last run.
# If the operating point still fails and the deck runs KLU, it runs with the default sparse solver (klu and
# noopiter taken off), and at last sparse with noopiter: the fit's PFD deck at ff failed its operating point
# under KLU where Sparse had always converged (docs/failures/klu-operating-point-ff.md). Each rerun is noted in
# aborts.txt, each failed log kept (NAME.op.log, NAME.op2.log, NAME.op3.log).
ngspice_op() {
  local deck=$1 log=$2
  ngspice -b "$deck" > "$log" 2>&1 && return 0
  op_failed "$log" || return 1
  echo "$deck: the operating point failed; rerun with noopiter" >> aborts.txt
  mv "$log" "${log%.log}.op.log"
  grep -q '^\.options .*noopiter' "$deck" || sed -i 's/^\(\.options .*\)$/\1 noopiter/' "$deck"
  ngspice -b "$deck" > "$log" 2>&1 && return 0
  op_failed "$log" && grep -Eq '^\.options .* klu( |$)' "$deck" || return 1
  echo "$deck: the operating point failed with noopiter too; rerun with the sparse solver" >> aborts.txt
  mv "$log" "${log%.log}.op2.log"
  sed -i -E -e 's/^(\.options .*) noopiter( |$)/\1\2/' -e 's/^(\.options .*) klu( |$)/\1\2/' "$deck"
  ngspice -b "$deck" > "$log" 2>&1 && return 0
  op_failed "$log" || return 1
  echo "$deck: the operating point failed with the sparse solver; rerun with sparse and noopiter" >> aborts.txt
  mv "$log" "${log%.log}.op3.log"
  sed -i 's/^\(\.options .*\)$/\1 noopiter/' "$deck"
  ngspice -b "$deck" > "$log" 2>&1
}

# ngspice_run DECK TSTOP: runs one deck, fails on an error or an abort in its log (ASAP7 aborts with exit code 0).
# A KLU deck that still fails after the reruns below runs once more, whole, with the sparse solver (noted in
# aborts.txt; the failed log kept as NAME.klu.log).
ngspice_run() {
  if grep -Eq '^\.options .* klu( |$)' "$1"; then
    ( ngspice_run_once "$1" "$2" noretry ) 2> "${1%.sp}.klu.err" && { rm -f "${1%.sp}.klu.err"; return 0; }
    echo "$1: failed under KLU ($(head -n 1 "${1%.sp}.klu.err")); rerun with the sparse solver" >> aborts.txt
    mv "${1%.sp}.log" "${1%.sp}.klu.log" 2>/dev/null || true
    sed -i -E -e 's/^(\.options .*) klu( |$)/\1\2/' "$1"
  fi
  ngspice_run_once "$1" "$2"
}
# ngspice_run_once DECK TSTOP [noretry]: noretry (the KLU attempt) leaves the rerun at 2 ps to the sparse run
ngspice_run_once() {
  local deck=$1 log=${1%.sp}.log
  # ngspice may also exit non-zero after a transient's "timestep too small" (its .control block then finds no
  # simulation to write: CI's run of 90e2ab1, the loop at tt, 2026-12-22): that run is an abort like the others
  # and takes the rerun below; any other failure stops the bench.
  if ! ngspice_op "$deck" "$log"; then
    grep -Eiq 'timestep too small' "$log" && ! op_failed "$log" || fail "ngspice failed on $deck (see $dir/$log)"
  fi
  if ! log_ok "$log" "$(secs "$2")"; then
    # once: a "timestep too small" at a largest step above 2 ps reruns the deck at 2 ps (noted in aborts.txt)
    grep -Eiq 'timestep too small' "$log" && [ "$tmax" != 2p ] && [ "${3:-}" != noretry ] \
      && grep -q "^\.tran 1p .* 0 $tmax\$" "$deck" || fail "ngspice aborted $deck (see $dir/$log)"
    echo "$deck: timestep too small at a largest step of $tmax; rerun at 2p" >> aborts.txt
    mv "$log" "${log%.log}.tmax$tmax.log"
    sed -i "s/^\(\.tran 1p .* 0 \)$tmax\$/\12p/" "$deck"
    ngspice_op "$deck" "$log" || fail "ngspice failed on $deck (see $dir/$log)"
    log_ok "$log" "$(secs "$2")" || fail "ngspice aborted $deck at 2p too (see $dir/$log)"
  fi
}

# Start: an operating point, then the transient. The divider's TSPC nodes have no DC path with the clock still
# (docs/failures/div-no-dc-operating-point.md), so the decks carry rshunt = 1e10 Ohm on every node (70 pA at
# 0.7 V: 0.07 fC in the longest hold of a dynamic node, 1 ns). Held at the operating point (.ic): the filter's
# nodes at V0; ring, buffer and divider at a state of a running ring (below); in the loop also the PFD's two
# flip-flops in their reset state. Bias, pump and DAC then start at their DC bias, not from 0 V
# (docs/failures/loop-bias-from-zero.md).
# The operating point of ring, buffer and divider with only the ring's outputs held apart is ill-conditioned
# (with the clock held, the divider's dynamic nodes hang on rshunt and leakage alone): it failed, gmin and source
# stepping, at some control voltages and not at their neighbours (tt: 0.32 and 0.35 to 0.36 V, at 1 ps and 2 ps
# alike; docs/failures/loop-step-2ps-op.md). So only the first preset run (pre_a, at the corner's fixed va)
# solves that operating point, with the ring's outputs held apart (tried in a fixed order of kicks until one
# converges); every later preset run, and the loop, starts with every node of ring, buffer and divider held at
# the last time point of the run before it, an operating point that converged at every corner and voltage.
# At ss the ring of the issue "Analog margins" never solved its operating point with 0.6:0.4 (its four solver
# reruns cost about 85 s of CPU in each of the loop and compare benches of that time, CI's run of a4e7b6f) and solved it with
# 1:0 at once, so ss tries 1:0 first; tt and ff solve with 0.6:0.4.
ring_kicks="0.6:0.4 1:0 0.55:0.45 0.7:0.3"       # v(op):v(on), times vdd
ring_kicks_ss="1:0 0.6:0.4 0.55:0.45 0.7:0.3"

# state_ic WAVE PREFIX [TIME]: .ic assignments for every node of ring, buffer and divider and the nets between
# them (op, on, en, divo, out) at the last time point of a wrdata file written with `all`, or at its first time
# point at or after TIME (seconds); PREFIX ("" or "xa.") names the hierarchy of the deck that takes them
state_ic() {
  awk -v p="$2" -v t="${3:-}" 'NR == 1 { for (i = 1; i <= NF; i++) name[i] = $i; next }
    t != "" && done { next }
    { for (i = 1; i <= NF; i++) last[i] = $i; if (t != "" && $1 + 0 >= t + 0) done = 1 }
    END { if (t != "" && !done) exit 1
          for (i = 2; i <= NF; i++) { n = name[i]; if (n ~ /#/ || n == "time") continue
            if (n ~ /^x(ring|div|buf)\./ || n == "op" || n == "on" || n == "en") m = p n
            else if (n == "divo" || n == "out") m = n; else continue
            printf "v(%s)=%s ", m, last[i] } }' "$1"
}

# The logic, Verilated, through d_cosim: one input vector and one output vector, MSB first (logic/README.md).
# Its inputs come through adc_bridges (d_pullup and d_pulldown gave the logic its inputs only 1 ns into the run:
# docs/failures/loop-logic-inputs-late.md). The preset runs carry the same block with pll_en low, so that ring
# and divider start exactly as in the loop.
#
# The logic's interface (logic/README.md): din[26:0] = cfg_addr[3] cfg_wdata[15:0] cfg_addr[2:0] cfg_we cfg_clk
# cmp_q pll_en rst_n ref divo, dout[60:0] = oe ls w4 cfg_rdata[15:0] state[3:0] lol cfg_err cal_fail cal_done lock oss
# os[4:0] holdb hold eqb eq trim[4:0] band[3:0] cselb csel sgn d[5:0] m[4:0] (oe, the output enable, to the analog
# node oe_l, which nothing reads: kc_analog's port oe is tied on in this deck, docs/loop.md "The whole loop";
# ls, CTRL bit 7, to kc_analog's ls
# (kc_pfd); w4, the CTRL field sq, to kc_div; a logic of 59 outputs, before the low-spur bit, leaves ls at 0 V from
# a source, and one of 58, before the segmented quantizer, w4 too; cfg_rdata, the register block's
# read data, goes to digital nodes rd15..rd0 that nothing reads). rst_n rises at 3 ps (power-on reset: the
# registers' reset values), then five register writes on cfg_clk (high from 30 + 80 i to 50 + 80 i ps, i = 0..4; data,
# address and cfg_we held from 20 ps before its rise to 20 ps after its fall; every level lasts at least 20 ps,
# four or more of the largest time step, so that no time step can pass over a pulse: with 4 ps pulses, a 4.8 ps
# largest step missed a write at ss and left the logic out of manual mode, its hold switches on):
# FRAC = frac, NINT = nint, CTRL = cancel_en | manual | band, trim and
# os overrides (61: no calibration; 253 with sq, the segmented quantizer in the low-spur configuration), OVR = band | trim << 4 (os 0), and last EN (address 8) = 1, the enable that
# closes the configuration (docs/registers.md; ends at 370 ps, before pll_en's rise); with a logic that has oe
# (dout[60]) EN = 5, the enable with bit 2 oe_on: the output gate on while the loop runs, from the reference
# domain's release on, locked or not, so that the loop's figures are those of a gate that is on from the start. So the logic holds
# m = nint, d = 0, csel = 1, band and trim from the overrides, hold = 0, eq = 0 (manual mode) from about 0.35 ns on; pll_en then
# rises where the old reset rose (300 ps before R0), and R0..R2 carry m = nint, R3 is modulated edge 0.
# The sources are B sources with steps in time (no PWL corners, which met XSPICE events before:
# docs/failures/loop-pulse-corner-timestep.md); they drive only the bridges' inputs.
# KC_LOGIC_IF=old (development, with a library of the earlier 34/23-bit top): din[33:0] = cancel_en frac[15:0]
# nint[4:0] trim[4:0] band[3:0] cmp_q rst_n divo, dout[22:0] = trim band cselb csel sgn d m.
logic_if=${KC_LOGIC_IF:-new}
logic_outs_new="rd15 rd14 rd13 rd12 rd11 rd10 rd9 rd8 rd7 rd6 rd5 rd4 rd3 rd2 rd1 rd0 s3 s2 s1 s0 lol cerr cfail cdone lock oss os4 os3 os2 os1 os0 holdb hold eqb eq t4 t3 t2 t1 t0 b3 b2 b1 b0 cselb csel sgn d5 d4 d3 d2 d1 d0 m4 m3 m2 m1 m0"
logic_analog_new="lock oss os4 os3 os2 os1 os0 holdb hold eqb eq t4 t3 t2 t1 t0 b3 b2 b1 b0 cselb csel sgn d5 d4 d3 d2 d1 d0 m4 m3 m2 m1 m0"
logic_block() {  # logic_block PLL_EN_TIME|never REF_NODE|v_lo CMP_NODE|v_lo
  local ten=$1 refn=$2 cmpn=$3 k n outs louts ins
  const() { [ "$(bit "$1" "$2")" = 1 ] && echo l_hi || echo l_lo; }
  echo "* the logic (kc_logic through d_cosim) and its bridges"
  echo "Vl_hi v_hi 0 {vdd}"
  echo "Vl_lo v_lo 0 0"
  if [ "$logic_if" = old ]; then
    if [ "$ten" = never ]; then echo "Vrst rstv 0 0"; else echo "Brst rstv 0 V = (time > $ten ? {vdd} : 0)"; fi
    echo "Ain [divo rstv $cmpn v_hi v_lo] [l_clk l_rst l_q l_hi l_lo] lg_in"
    ins="l_hi"                                                       # din[33] cancel_en
    for k in $(seq 15 -1 0); do ins="$ins $(const $frac $k)"; done   # din[32:17] frac
    for k in 4 3 2 1 0; do ins="$ins $(const $nint $k)"; done        # din[16:12] nint
    for k in 4 3 2 1 0; do ins="$ins $(const $trim $k)"; done        # din[11:7] trim preset
    for k in 3 2 1 0; do ins="$ins $(const $band $k)"; done          # din[6:3] band preset
    ins="$ins l_q l_rst l_clk"                                       # din[2:0]
    outs="t4 t3 t2 t1 t0 b3 b2 b1 b0 cselb csel sgn d5 d4 d3 d2 d1 d0 m4 m3 m2 m1 m0"
    louts=$(for n in $outs; do printf 'l_%s ' "$n"; done)
    echo "Alogic [$ins] [$louts] lg_logic"
    echo "Aout [$louts] [$outs] lg_out"
  else
    # the register writes: (address, data) in order, cfg_clk high from 30 + 80 i to 50 + 80 i ps; the last is
    # EN (address 8) = 1, or 5 (bit 2 oe_on: the output enable forced on) with a logic that has oe
    local en_word=1
    [ $logic_oe = 0 ] || en_word=5
    local addr=(0 1 2 3 8) data=("$frac" "$nint" $ctrl $((band | (trim << 4))) $en_word) i w bits expr
    win() { echo "(time > $(( 10 + 80 * $1 ))p && time < $(( 70 + 80 * $1 ))p)"; }
    bitsrc() {  # bitsrc NODE VALUES_BIT: a B source high in the windows of the writes whose value has that bit
      expr=""
      for i in 0 1 2 3 4; do [ "$(bit "$2" "$i")" = 1 ] && expr="$expr${expr:+ || }$(win $i)"; done
      if [ -n "$expr" ]; then echo "B$1 $1 0 V = ($expr ? {vdd} : 0)"; else echo "V$1 $1 0 0"; fi
    }
    for k in $(seq 0 15); do   # the data bit k of write i is bit i of the 5-bit number below
      w=0; for i in 0 1 2 3 4; do w=$(( w | ($(bit "${data[$i]}" $k) << i) )); done; bitsrc cw_d$k $w
    done
    for k in 0 1 2 3; do
      w=0; for i in 0 1 2 3 4; do w=$(( w | ($(bit "${addr[$i]}" $k) << i) )); done; bitsrc cw_a$k $w
    done
    bitsrc cw_we 31
    echo "Bcw_clk cw_clk 0 V = ($(for i in 0 1 2 3 4; do printf '%s(time > %dp && time < %dp)' "$([ $i = 0 ] || echo ' || ')" $((30 + 80 * i)) $((50 + 80 * i)); done) ? {vdd} : 0)"
    echo "Brstn rstnv 0 V = (time > 3p ? {vdd} : 0)"
    if [ "$ten" = never ]; then echo "Vpllen pllenv 0 0"; else echo "Bpllen pllenv 0 V = (time > $ten ? {vdd} : 0)"; fi
    ins="cw_a3" louts=""
    for k in $(seq 15 -1 0); do ins="$ins cw_d$k"; done
    ins="$ins cw_a2 cw_a1 cw_a0 cw_we cw_clk $cmpn pllenv rstnv $refn divo"
    echo "Ain [$ins] [$(for n in $ins; do printf 'l_%s ' "$n"; done)] lg_in"
    local lo=$logic_outs_new la=$logic_analog_new
    if [ $logic_w4 = 1 ]; then lo="w4 $lo" la="w4 $la"; else echo "Vw4 w4 0 0"; fi
    # ls = dout[59], element 0 of the 60-bit list (a list one short shifts every bit: benches/cosim/smoke.cir)
    if [ $logic_ls = 1 ]; then lo="ls $lo" la="ls $la"; else echo "Vls ls 0 0"; fi
    # oe = dout[60], element 0 of the 61-bit list, to the analog node oe_l through the output bridge. Nothing reads
    # oe_l: kc_analog's port oe (after ls; kc_buf's en) is tied on by a source in every run of this bench, so that
    # the buffer runs from the start as before the gate (docs/loop.md "The whole loop"). oe_l is 0 until the reference
    # domain has run a few periods: by the logic's counts (not measured in this deck) the status side leaves reset
    # at the second ref fall after rst_n, the mode's synchroniser and its agreement filter take three more, so with
    # EN = 5 oe_l rises at the sixth ref fall of the run (about 24 ns, between R5 and R6 at 16.4), and it stays 0 in
    # the preset runs and the twin (pll_en never rises there).
    if [ $logic_oe = 1 ]; then lo="oe_l $lo" la="oe_l $la"; fi
    louts=$(for n in $lo; do printf 'l_%s ' "$n"; done)
    echo "Alogic [$(for n in $ins; do printf 'l_%s ' "$n"; done)] [$louts] lg_logic"
    echo "Aout [$(for n in $la; do printf 'l_%s ' "$n"; done)] [$la] lg_out"
  fi
  echo ".model lg_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)"
  echo ".model lg_logic d_cosim simulation=\"./kc_logic.so\" delay=10p"
  echo ".model lg_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=20p t_fall=20p)"
}

# The transient line: first step 1 ps, largest step $tmax (docs/failures/loop-step-2ps-op.md)
tran_line() { echo ".tran 1p $1 0 $tmax"; }

# ---- step 1: open-loop preset runs
prerun() {  # prerun NAME VC TSTOP [snap]: ring, buffer and divider at vca = vcb = VC, the logic held in reset
            # (m = nint, the preset band), started from $pre_ic (or, if empty, from a kick: first run only);
            # writes pre_NAME.txt (every vector in the first run, the saved ones after), freq_ghz in pre_NAME.fig (but for snap), and sets pre_ic to
            # the run's last state for the next run
  local name=$1 vc=$2 kick kicks=$ring_kicks ok=0 n
  [ "$corner" != ss ] || kicks=$ring_kicks_ss
  [ -z "$pre_ic" ] || kicks=state
  for kick in $kicks; do
    {
      echo "* loop bench preset run $name at vc = $vc, corner $corner"
      echo ".include $header"
      echo ".include $netlist"
      echo ".param wirescale=${KC_WIRESCALE:-1}"
      echo "Vring vdd_ring 0 {vdd}"
      echo "Vdiv vdd_div 0 {vdd}"
      echo "Vbuf vdd_buf 0 {vdd}"
      echo "Vvca vca 0 $vc"
      echo "Vvcb vcb 0 $vc"
      logic_block never v_lo v_lo
      echo "xring vca vcb b0 b1 b2 b3 op on vdd_ring 0 kc_ring"
      echo "xdiv op on m0 m1 m2 m3 m4 w4 divo en vdd_div 0 kc_div"
      echo "* kc_buf's enable tied on (the logic level): the loop's figures are those of a running output"
      echo "Voe oe 0 {vdd}"
      echo "xbuf op on oe out vdd_buf 0 kc_buf"
      echo "Cload out 0 50f"
      echo "Cw_op op 0 {0.15f*wirescale*cspread}"
      echo "Cw_on on 0 {0.15f*wirescale*cspread}"
      if [ "$kick" = state ]; then
        echo "* ring, buffer and divider at the last state of the run before"
        echo ".ic $pre_ic"
      else
        echo "* the ring's outputs held apart at the operating point (kick $kick)"
        echo ".ic v(op)={${kick%:*}*vdd} v(on)={${kick#*:}*vdd}"
      fi
      # every run after the first saves only what the chain reads of it (pre_save, below)
      [ -z "$pre_save" ] || save_lines $pre_save
      echo ".options method=trap rshunt=1e10 klu"
      tran_line "$3"
      echo ".control"
      echo "set wr_singlescale"
      echo "set wr_vecnames"
      echo "option numdgt=12"
      echo "run"
      echo "rusage totiter traniter tranpoints trancuriters time"
      echo "wrdata $dir/pre_$name.txt all"
      echo ".endc"
      echo ".end"
    } > "pre_$name.sp"
    ngspice_op "pre_$name.sp" "pre_$name.log" || true
    if ! log_ok "pre_$name.log" "$(secs "$3")"; then
      [ "$kick" != state ] || fail "ngspice aborted pre_$name.sp, started from the run before (see $dir/pre_$name.log)"
      echo "pre_$name: the operating point failed with kick $kick, trying the next" >> preset_ops.txt
      mv "pre_$name.log" "pre_$name.kick${kick/:/_}.log"
      continue
    fi
    grep -q 'Transient timepoints' "pre_$name.log" || fail "ngspice gave no transient for pre_$name.sp (see $dir/pre_$name.log)"
    ok=1; echo "pre_$name: started from ${kick}" >> preset_ops.txt; break
  done
  [ $ok = 1 ] || fail "no kick gave the first preset run an operating point (see $dir/pre_$name.kick*.log)"
  [ "${4:-}" = snap ] || "$kcmeas" freq --wave "pre_$name.txt" --sig op --vth "$vth" --skip "${5:-16}" --cycles 16 > "pre_$name.fig" \
    || fail "kcmeas freq failed on $dir/pre_$name.txt"
  pre_ic=$(state_ic "pre_$name.txt" "")
  [ -n "$pre_ic" ] || fail "the preset run $name gave no node voltages"
  # What the later runs save (.save; `wrdata all` then writes those alone): the nodes state_ic takes (every node of
  # ring, buffer and divider, no device-internal '#' node; op, on, en, divo, out), from the first run's own
  # header. op gives the frequency (kcmeas freq), divo the snapshot's edge. The first run writes every vector
  # (932 at tt: the logic's bridged nodes, the config sources, the devices' internal nodes); a later run 155.
  # The values of the saved vectors are the same to the digit (.save changes what is kept, not the solution:
  # docs/loop.md, "The bench for less", saving what is written).
  if [ -z "$pre_save" ]; then
    pre_save=$(head -n 1 "pre_$name.txt" | tr -s ' ' '\n' | awk '!/#/ && (/^x(ring|div|buf)\./ || $0 == "op" || $0 == "on" || $0 == "en" || $0 == "divo" || $0 == "out") { printf "%s ", $0 }')
    for n in op divo; do [[ " $pre_save " == *" $n "* ]] || fail "the first preset run (pre_$name.txt) has no vector $n"; done
  fi
}
# save_lines NAME...: .save lines for node voltages (v(NAME)) or, given as i(...), branch currents, ten a line
save_lines() {
  local n k=0 line=""
  for n in "$@"; do
    [[ $n == *\(* ]] || n="v($n)"
    line="$line $n"; k=$((k + 1))
    [ $((k % 10)) != 0 ] || { echo ".save$line"; line=""; }
  done
  [ -z "$line" ] || echo ".save$line"
}
edge_after() {  # edge_after WAVE TIME N [COLUMN]: the time of the Nth rising edge of divo (or COLUMN) after TIME
  "$kcmeas" edge --wave "$1" --sig "${4:-divo}" --vth "$vth" --after "$2" --nth "$3" | sed -n 's/^edge_s = //p'
}
figure() { sed -n "s/^$1 = //p" "$2" | head -n 1; }
# ring_tab f VC | v F_GHZ: the fit's ring table in the band (fit.txt's ring_vc_v and ring_f_ghz_b<band>, the ring's
# f(V) at this corner), linear between its points: f at VC (the end segments extended), or the voltage where the
# band gives F_GHZ (none outside the table: exit 1)
ring_tab() {
  [ -n "${fit_file:-}" ] && [ -s "$fit_file" ] || return 1
  awk -v mode=$1 -v x=$2 -v key="ring_f_ghz_b$band" '
    $1 == "ring_vc_v" && $2 == "=" { n = 0; for (i = 3; i <= NF; i++) v[++n] = $i + 0 }
    $1 == key && $2 == "=" { m = 0; for (i = 3; i <= NF; i++) f[++m] = $i + 0 }
    END {
      if (n < 2 || m != n) exit 1
      if (mode == "f") {
        for (i = 1; i < n - 1 && x > v[i + 1]; i++);
        printf "%.6f", f[i] + (x - v[i]) * (f[i + 1] - f[i]) / (v[i + 1] - v[i]); exit 0 }
      for (i = 1; i < n; i++) if (f[i] <= x && x <= f[i + 1] && f[i + 1] > f[i]) {
        printf "%.6f", v[i] + (x - f[i]) * (v[i + 1] - v[i]) / (f[i + 1] - f[i]); exit 0 }
      exit 1 }' "$fit_file"
}
# pre_tstop VC SCALE: a preset run's length, 9 ns or more: the measurement (kcmeas freq --skip 16 --cycles 16) needs
# 33 rising edges, which 9 ns holds only down to 3.67 GHz (at the review, copies of the deck at words 13.37 and
# 12.8 stopped in their first run: "freq: 30 rising edges, need 33"); so at least 33 periods at 0.9 times the
# target and at 0.97 times the ring table's frequency at VC times SCALE (the first run's, at the fixed 0.33 V,
# may lie below the target; the table's frequency was within 0.25% of the runs' at tt, ss and ff), in steps of
# 0.1 ns. At the sign-off's word 16.4 every run stays 9 ns at every corner (ff's first run: 3.85 GHz from the
# table, 8.9 ns); at 12.8 (3.2 GHz) 11.5 ns.
pre_tstop() {
  local ft=$(awk -v f=$ftarget 'BEGIN { printf "%.6f", f / 1e9 }') fv
  fv=$(ring_tab f "$1") || fv=$ft
  awk -v ft=$ft -v fv=$fv -v s=$2 'BEGIN { t = 33 / (0.9 * ft); if (fv * s > 0) { u = 33 / (0.97 * fv * s); if (u > t) t = u }
    t = int(t * 10 + 0.999999) / 10; if (t < 9) t = 9; printf "%gn", t }'
}

# pump_start_ic WAVE TQ TR "NODE...": .ic assignments v(NODE)=V for each node, V = its value at the wave's first time
# point at or after TR, less (its value at the first point at or after TQ less its value at the first point, the
# operating point); WAVE a wrdata file with a header of vector names (v(NODE) each). Fails (exit 1) on a missing
# vector, an empty wave, a wave that ends before TQ or TR, or a value that is not a number. Its test:
# tests/loop/test_pump_start.sh (make loop-start-test).
pump_start_ic() {
  awk -v tq="$2" -v tr="$3" -v nodes="$4" '
    NR == 1 { for (i = 1; i <= NF; i++) col[$i] = i; n = split(nodes, nm, " "); if (n < 1) { bad = 1; exit }
      for (j = 1; j <= n; j++) { c[j] = col["v(" nm[j] ")"]; if (!c[j]) { bad = 1; exit } }; next }
    { for (j = 0; j <= n; j++) if ($(j ? c[j] : 1) !~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/) { bad = 1; exit } }
    NR == 2 { for (j = 1; j <= n; j++) vop[j] = $c[j]; rows = 1 }
    !dq && $1 + 0 >= tq + 0 { for (j = 1; j <= n; j++) vq[j] = $c[j]; dq = 1 }
    !dr && $1 + 0 >= tr + 0 { for (j = 1; j <= n; j++) vr[j] = $c[j]; dr = 1 }
    END { if (bad || !rows || !dq || !dr) exit 1
      for (j = 1; j <= n; j++) printf "%sv(%s)=%.6f", (j > 1 ? " " : ""), nm[j], vr[j] - (vq[j] - vop[j]) }' "$1"
}

deck_preset() {
  local fa fb f0 log step best="" beste=1 last=""
  pre_ic="" pre_save=""; : > preset_ops.txt; rm -f pre_*.fig pre_*.txt pre_*.kick*.log
  # Secant search on 9 ns runs until the ring is within 30 ppm of 4.1 GHz (at most six runs after the first two;
  # then the best of them if within 100 ppm). A frequency error left at the start is a frequency step for the
  # loop (200 ppm is 0.8 ps of phase a reference period, and a type-II loop swings by about 10 ps working it
  # off; 30 ppm, about 1.5 ps). Each run starts from the state the run before it left, and its frequency is taken
  # over its last 16 periods: the band capacitors' switch nodes settle over some 10 ns of oscillation (from the
  # operating point the ring sped up by 1500 ppm within 9 ns at ss, 540 ppm at tt; docs/failures/
  # loop-ring-slow-settling.md), so the chain hands the loop a ring that has settled.
  # The first two voltages: va, fixed a corner (deck_setup: its operating point from a kick), then vb. At the
  # sign-off's word 16.4 vb is the fixed 0.37 V of before, so that the sign-off's chain, its decks and figures stay
  # those of before: with vb from the ring table (below) the bench at 16.4 took 12 preset runs over tt, ss and ff
  # against 14, but its start moved, and model_agreement at ff (step_error_pct, 19.28% against a limit of 20%)
  # read 19.93% (docs/loop.md, "The bench for less"). At every other word (run.sh --word, by hand), and at 16.4
  # with KC_PRESET_TABLE=1 (by hand, never signed off), vb is where the fit's ring table in the band
  # (ring_vc_v, ring_f_ghz_b<band>: the ring's own f(V) at this corner, with its loads) gives the target once
  # scaled to the first run's measured f(va) (0.9976 at tt: a ratio, nearly the same at both voltages); a fixed
  # 0.37 V is far from V0 there (0.288 V at 12.8 at ss). Where the table has no such point in the band (or no
  # table), vb is 0.37 V, noted in the log.
  local vbnote="" s=1 vb_fixed
  prerun a "$va" "$(pre_tstop "$va" 1)"; fa=$(figure freq_ghz pre_a.fig)
  vb_fixed=1
  if [ "$nint/$frac" = 16/26214 ] && [ -z "${KC_PRESET_TABLE:-}" ]; then
    vb=$vb_old vbnote="vb = $vb_old V, fixed at the sign-off's word 16.4"
  else
    s=$(awk -v f=$fa -v t="$(ring_tab f "$va")" 'BEGIN { if (t + 0 <= 0) exit 1; printf "%.8f", f / t }') \
      && vb=$(ring_tab v "$(awk -v ft=$ftarget -v s=$s 'BEGIN { printf "%.9f", ft / 1e9 / s }')") \
      && awk -v a=$va -v b=$vb 'BEGIN { exit !(b > 0.1 && b < 0.6) }' \
      && vbnote="vb from the ring table (band $band, scaled by f(va) measured / table = $s)" && vb_fixed=0 \
      || { s=1 vb=$vb_old vbnote="vb = $vb_old V (fixed: the ring table gives no voltage for the target in band $band)"; }
    # too near va for a secant's slope: 4 mV above it
    vb=$(awk -v a=$va -v b=$vb 'BEGIN { d = b - a; if (d < 0) d = -d; printf "%.6f", d < 0.002 ? a + 0.004 : b }')
  fi
  prerun b "$vb" "$(pre_tstop "$vb" "$s")"; fb=$(figure freq_ghz pre_b.fig)
  log="f($va) = $fa GHz, f($vb) = $fb GHz ($vbnote)"
  for step in c d e f g h; do
    v0=$(awk -v a=$va -v b=$vb -v fa=$fa -v fb=$fb -v ft=$ftarget 'BEGIN {
      if (fb == fa) exit 1; v = b + (ft / 1e9 - fb) * (b - a) / (fb - fa); printf "%.6f", v }') \
      || fail "the ring's frequency does not move with its control voltage ($fa, $fb GHz)"
    awk -v v=$v0 'BEGIN { exit !(v > 0.1 && v < 0.6) }' || fail "the preset search left the control range: V0 = $v0 V ($log)"
    prerun $step "$v0" "$(pre_tstop "$v0" "$s")"; f0=$(figure freq_ghz pre_$step.fig)
    log="$log, f($v0) = $f0 GHz"
    err=$(awk -v f=$f0 -v ft=$ftarget 'BEGIN { e = f * 1e9 / ft - 1; printf "%.8f", e < 0 ? -e : e }')
    awk -v e=$err -v b=$beste 'BEGIN { exit !(e < b) }' && { best=$step beste=$err; }
    last=$step
    awk -v e=$err 'BEGIN { exit !(e < 3e-5) }' && break
    if [ $step = h ]; then
      awk -v e=$beste 'BEGIN { exit !(e < 1e-4) }' || fail "the preset search did not reach 100 ppm in six steps ($log)"
      v0=$(grep -o 'vc = [0-9.]*' pre_$best.sp | head -n 1 | cut -d' ' -f3); f0=$(figure freq_ghz pre_$best.fig)
      log="$log; the best, f($v0) = $f0 GHz"
      pre_ic=$(state_ic "pre_$best.txt" ""); last=$best
    fi
    va=$vb fa=$fb vb=$v0 fb=$f0
  done
  # Kvco about V0 (both inputs together), for the record and the linear loop: the least-squares slope of the
  # secant's runs from b on when b was the fixed 0.37 V (all started from a ring that had run before; within about
  # 10 mV of V0 but b), as before; of every run, a included, when b came from the ring table: every run from b on
  # then lies within about 0.2 mV of V0, where the run-to-run scatter of the ring's frequency (up to about 40 ppm
  # at tt) made the slope (9.85 GHz/V over b..e at tt against 9.34 from b = 0.37 V; a's own start from the
  # operating point biases its frequency by a few hundred ppm at most; docs/loop.md, "The bench for less")
  local kruns=pre_[a-h].fig; [ "$vb_fixed" = 0 ] || kruns=pre_[b-h].fig
  kvco=$(for f in $kruns; do [ -f "$f" ] && echo "$(grep -o 'vc = [0-9.]*' "${f%.fig}.sp" | head -n 1 | cut -d' ' -f3) $(figure freq_ghz "$f")"; done \
    | awk '{ n++; sx += $1; sy += $2; sxx += $1 * $1; sxy += $1 * $2 } END { if (n < 2) exit 1; printf "%.4f", (n * sxy - sx * sy) / (n * sxx - sx * sx) }') \
    || fail "too few preset runs for Kvco"
  # The loop starts from a snapshot of ring, buffer and divider taken mid-period, from the last search run
  # itself (at V0, 9 ns, every node written at every time point): Rs is its first divider edge after 3.4 ns
  # (so that Rs + 1.5 ns, at most 3.4 ns + one divider period + 1.5 ns = 8.8 ns, lies inside the run), and the
  # snapshot is its first time point at or after Rs + 1.5 ns (divo low), so that no divider edge comes before R0
  # in the loop (one would meet no reference edge). f(V0) is that run's frequency over its last 16 periods.
  # Rs + k nint VCO periods (k = 1..nreset + 1), less the snapshot's time, are a first guess of R0..R(nreset); the
  # loop's open-loop twin (deck_loop twin, below) then gives R0, R1 and R2 themselves, and R3 = R2 + (R2 - R1) (with
  # the segmented quantizer R3..R11 = R2 + (k - 2)(R2 - R1): deck_setup, ntwin).
  # (Until this issue a 12 ns run at V0 and a second run repeating it up to the snapshot did this: 35 to 50 s of
  # CPU a bench and corner; the twin also ran one divider period longer, to R3 itself, which it extrapolates to
  # within 0.06 ps at tt: R2 - R1 and R3 - R2 of that run differed by 0.06 ps.)
  local rs k wave=pre_$last.txt
  fc=$(figure freq_ghz "pre_$last.fig")
  rs=$(edge_after "$wave" 3.4e-9 1)
  [ -n "$rs" ] || fail "no divider edge after 3.4 ns in the last preset run ($wave)"
  tsnap=$(awk -v t=$rs 'BEGIN { printf "%.6e", t + 1.5e-9 }')
  # the snapshot's own time: the first written time point at or after Rs + 1.5 ns
  tsnap=$(awk -v t=$tsnap 'NR > 1 && $1 + 0 >= t + 0 { printf "%.12e", $1; found = 1; exit } END { exit !found }' "$wave") \
    || fail "the last preset run ($wave) ends before its snapshot time"
  # .ic for every node of ring, buffer and divider (the loop's xa.xring, xa.xbuf, xa.xdiv) and the nets between
  # them, at the snapshot's time point
  snap_ic=$(state_ic "$wave" xa. "$tsnap") || fail "the last preset run ($wave) has no time point at $tsnap s"
  [ -n "$snap_ic" ] || fail "the snapshot gave no node voltages"
  # redge[k]: R0..R(nreset), the first guess (Rs + (k + 1) nint VCO periods, less the snapshot's time)
  redge=()
  for ((k = 0; k <= nreset; k++)); do
    redge[k]=$(awk -v t=$rs -v k=$((k + 1)) -v n=$nint -v f=$fc -v s=$tsnap 'BEGIN { r = sprintf("%.6e", t + k * n / (f * 1e9)); printf "%.6e", r - s }')
  done
  local guess="${redge[*]}"
  rm -f pre_[a-h].txt                                  # every vector of every point: large, and used up
  deck_ls_pe                                           # the low-spur operating phase (0 with ls = 0)
  deck_loop 0 twin
  # R0..R2 (R0..R(ntwin - 1)) from the twin, every interval nint VCO periods; R(k) = R2 + (k - 2)(R2 - R1) for
  # k = 3..nreset (with the MASH R3 alone: R2 + (R2 - R1))
  for ((k = 0; k < ntwin; k++)); do
    redge[k]=$(edge_after twin.txt 0 $((k + 1)) 'v(divo)')
    [ -n "${redge[k]}" ] || fail "fewer than $ntwin divider edges in the twin run"
  done
  for ((k = 1; k < ntwin; k++)); do
    awk -v a=${redge[k - 1]} -v b=${redge[k]} -v n=$nint -v f=$fc 'BEGIN { t = n / (f * 1e9); exit !((b - a) / t > 0.99 && (b - a) / t < 1.01) }' \
      || fail "the twin run's divider intervals are not nint VCO periods (R0..R$((ntwin - 1)) at ${redge[*]:0:ntwin} s)"
  done
  for ((k = ntwin; k <= nreset; k++)); do
    redge[k]=$(awk -v b=${redge[ntwin - 2]} -v c=${redge[ntwin - 1]} -v j=$((k - ntwin + 1)) 'BEGIN { printf "%.9e", c + j * (c - b) }')
  done
  # The start's charge: at the operating point every logic output is at 0 V (XSPICE gives d_cosim's outputs only
  # from its first evaluation in the transient on), and csel and holdb rise to vdd 10 to 35 ps into the run, the
  # register overrides by about 0.35 ns; the steering gates of kc_cp and kc_dac and kc_lf's hold switches leave
  # their charge on the filter (lfa about +0.5 mV, lfb +0.25 mV at tt; docs/failures/loop-start-logic-outputs-op.md).
  # The twin carries the same logic, pump, DAC and filter (only the ring is held at V0), so its filter nodes at
  # tcharge = 0.4 ns, after the last of those switchings and 20 times shorter than the filter's C2-C1 time
  # constant, give each node's jump; the loop starts each node that much below V0, so that it stands at V0 from
  # then on, at rest, as the step asks (a bench's start condition, the same run's measurement; no figure of the
  # fit or of the loop is used).
  tcharge=4e-10
  awk -v r=$trst -v t=$tcharge 'BEGIN { exit !(r > t + 1e-10) }' || fail "the logic's reset lifts at $trst s, before the start charge is read at $tcharge s"
  filt_dev=$(awk -v t=$tcharge -v v0=$v0 'NR == 1 { for (i = 1; i <= NF; i++) col[$i] = i; next }
    $1 + 0 >= t + 0 { n = split("v(xa.lfa) v(xa.lfb) v(xa.xlf.za) v(xa.xlf.zb) v(xa.cala) v(xa.calb)", nm, " ")
      for (i = 1; i <= n; i++) { if (!(nm[i] in col)) exit 1; printf "%s%.6e", (i > 1 ? " " : ""), $col[nm[i]] - v0 }
      found = 1; exit }
    END { exit !found }' twin.txt) || fail "the twin run (twin.txt) has no filter nodes at $tcharge s"
  # The pump's start (docs/failures/loop-start-pump-nodes-op.md). kc_cp's floating nodes (pump_float: us, ud, nd,
  # ns) have no DC path while the pump is idle, so the operating point leaves them where rshunt and the devices'
  # leakage put them: at ff (-40 C) us and ud at 0.03 and 0.01 V, where the pump holds them at about 0.56 and
  # 0.48 V between pulses, and the loop's first up pulse (R0) charged ud through the source before its cascode
  # conducted: it took 0.93 mV off lfa where the next reset cycles take 0.12 to 0.17 mV, and the phase at R3 was
  # 5.8 ps later than the model's. The twin has run the pump in R0 and R1 (every load, the same logic), so each
  # such node starts at its level in the twin at R2 - R0, as long before the twin's pulse at R2 as the loop's start
  # is before its first pulse at R0, less the jump the logic's first outputs give it in the twin (its level at
  # tcharge less its operating point: csel's rise couples the up cascode's gate into ud by about -85 mV at ff), as
  # the filter's nodes are started less theirs: the pump stands at R0 as it stands between pulses, its first pulse
  # like the ones after it.
  pump_ic="" pump_tread=""
  if [ -n "$pump_ic_nodes" ]; then
    pump_tread=$(awk -v a=${redge[0]} -v c=${redge[ntwin - 1]} 'BEGIN { printf "%.6e", c - a }')
    # (with ls = 1 the pump's pulse of R1 lasts until about R1 + W, kc_div's en, and R2's starts pe_ls before R2)
    awk -v t=$pump_tread -v b=${redge[ntwin - 2]} -v c=${redge[ntwin - 1]} -v q=$tcharge -v w=$ls_w -v l=$pe_ls \
      'BEGIN { m = w + 0.2e-9; if (m < 0.5e-9) m = 0.5e-9; exit !(t > b + m && t < c - 0.1e-9 - l && t > q) }' \
      || fail "the twin's pump state at R$((ntwin - 1)) - R0 ($pump_tread s) is not between R$((ntwin - 2))'s pulse and R$((ntwin - 1))"
    pump_ic=$(pump_start_ic twin.txt $tcharge $pump_tread "$pump_ic_nodes") \
      || fail "the twin run (twin.txt) has no pump nodes ($pump_ic_nodes) at 0, $tcharge and $pump_tread s"
  fi
  echo "preset: band $band, $log; V0 = $v0 V, f(V0) = $fc GHz, Kvco = $kvco GHz/V; snapshot at $tsnap s of the last search run (pre_$last); divider edges R0..R$((ntwin - 1)) at ${redge[*]:0:ntwin} s (the loop's open-loop twin), $(if [ $ntwin = $nreset ]; then echo "R$nreset at ${redge[nreset]} s (R2 + (R2 - R1))"; else echo "R$ntwin..R$nreset at ${redge[*]:ntwin} s (R2 + (k - 2)(R2 - R1))"; fi); the first guess $guess; the start's charge on the filter nodes lfa lfb za zb cala calb at $tcharge s of the twin (V): $filt_dev; $(if [ -n "$pump_ic" ]; then echo "the pump's floating nodes from the twin at $pump_tread s (R$((ntwin - 1)) - R0) less their jump to $tcharge s: $pump_ic"; else echo "no floating pump nodes (a behavioural pump)"; fi)" > preset.txt
}

# deck_ls_pe: with ls = 1 (the low-spur configuration, the bench loop_sq), the phase pe_ls (s) at which the loop
# settles, reference first: kc_pfd's dn held for kc_div's en (W = 4 VCO periods with w4 = 1) makes the charge a
# period I_up (pe + tr) - I_dn W, zero at pe_ls = W I_dn / I_up - tr (kc_pfd's header). From this bench's own fit:
# the pump's up and dn currents at V0 (cp_vc_v, cp_iup_ua, cp_idn_ua, linear between the table's voltages) and the
# PFD's reset overlap tr (pfd_reset_ps, the fit's plain-PFD deck at the lock point); W = 4 Tvco of the word (kc_div's
# en with w4 = 1 lasts 4.02 VCO periods at tt: kc_div's header; the bench takes 4). The model's step mode in ls
# (the model helper's kcsim --lowspur) was not on this branch: this formula stands in for it. The start puts
# every reset cycle's reference edge pe_ls before its divider edge and R3's pe_ls + pe0 before it, so that the
# loop meets its operating point in the reset cycles and the clean 20 ps step at R3 (deck_loop). ls_w is W (s), for
# the pump start's window (deck_preset). Sets pe_ls = 0 and ls_w = 0 with ls = 0.
deck_ls_pe() {
  pe_ls=0 ls_w=0 ls_note=""
  [ "$ls_on" = 1 ] || return 0
  [ -n "${fit_file:-}" ] && [ -s "$fit_file" ] || fail "the low-spur start needs the bench's fit (deck_band)"
  local fv out
  fv() { sed -n "s/^$1 = //p" "$fit_file" | head -n 1; }
  out=$(awk -v vs="$(fv cp_vc_v)" -v up="$(fv cp_iup_ua)" -v dn="$(fv cp_idn_ua)" -v tr="$(fv pfd_reset_ps)" -v v=$v0 \
            -v nf=$nfrac -v fr=$fref 'BEGIN {
    n = split(vs, x, " "); if (split(up, u, " ") != n || split(dn, d, " ") != n || n < 2 || tr !~ /^[-+0-9.eE]+$/) exit 1
    for (i = 1; i < n && x[i + 1] < v; i++); if (v < x[1]) i = 1; if (i >= n) i = n - 1
    a = (v - x[i]) / (x[i + 1] - x[i]); iu = u[i] + a * (u[i + 1] - u[i]); id = d[i] + a * (d[i + 1] - d[i])
    if (!(iu > 0 && id > 0 && tr > 0)) exit 1
    w = 4 / (nf * fr); p = w * id / iu - tr * 1e-12
    if (!(p > 0 && p < 2e-9)) exit 1
    printf "%.6e %.6e %.4f %.4f %.3f", p, w, iu, id, tr }') \
    || fail "no low-spur operating phase from the fit (cp_vc_v, cp_iup_ua, cp_idn_ua, pfd_reset_ps in $fit_file)"
  read -r pe_ls ls_w ls_iu ls_id ls_tr <<< "$out"
  ls_note="pe_ls = W I_dn / I_up - tr = $(awk -v w=$ls_w 'BEGIN { printf "%.2f", w * 1e12 }') ps x $ls_id / $ls_iu uA - $ls_tr ps = $(awk -v p=$pe_ls 'BEGIN { printf "%.2f", p * 1e12 }') ps (the fit at V0 = $v0 V)"
  echo "$ls_note" > ls_pe.txt
}

# ---- step 2: the loop
# The logic's reset lifts 300 ps before R0 (divo is low from the snapshot until R0). The reference: three
# edges at R0, R1 and R2 (the reset cycles, m = nint: zero phase error, so the pump puts no charge into the
# filter before the loop starts), then one pe0 = 20 ps before R3 and from there on every 4 ns. Each edge is the
# same smooth edge, about 45 ps from 10 to 90% (tanh; no corners: docs/failures/loop-pulse-corner-timestep.md):
# the first three are pulses 2 ns high, the periodic part takes over at its low plateau 1 ns before R3's edge.
# deck_loop CYCLES [twin]: twin is the loop's open-loop twin: the same deck (snapshot, logic, reference, every
# block and load), but the ring's two control inputs held at V0 by sources instead of the filter halves (a copy of
# kc_analog whose xring takes them from two extra ports, kc_analog_twin), up to 1.5 ns after R2 (its guess): its
# divider edges are where the loop at rest meets them (the divider's edges carry its loads: the PFD, the DAC's
# en, the wires; an open-loop run of ring and divider alone put them 3.4 ps earlier at tt).
deck_loop() {
  local cycles=$1 twin=${2:-} n s deck=loop.sp inst=kc_analog pre=""
  local k pulses=""
  trst=$(awk -v t=${redge[0]} 'BEGIN { printf "%.6e", t - 300e-12 }')
  # the reference meets each reset cycle's divider edge pe_ls before it (0 in the plain loop, the low-spur operating
  # phase with ls = 1: deck_ls_pe), and R3's pe_ls + pe0 before it
  tref3=$(awk -v t=${redge[nreset]} -v p=$pe0 -v l=$pe_ls 'BEGIN { printf "%.6e", t - p - l }')
  awk -v r=$trst -v a=${redge[0]} -v l=$pe_ls 'BEGIN { exit !(r > 0.3e-9 && a > 1e-9 && a - l > 0.5e-9) }' \
    || fail "no room for the reset and the first reference edge before R0 (R0 ${redge[0]} s, the reference pe_ls = $pe_ls s before it)"
  tstop=$(awk -v t=$tref3 -v n=$cycles 'BEGIN { printf "%.6e", t + n * 4e-9 - 0.5e-9 }')
  if [ "$twin" = twin ]; then
    deck=twin.sp inst=kc_analog_twin pre="vtw vtw "
    tstop=$(awk -v t=${redge[ntwin - 1]} 'BEGIN { printf "%.6e", t + 1.5e-9 }')
    sed -e 's/^\.subckt kc_analog /.subckt kc_analog_twin vtwa vtwb /' -e 's/^\.ends kc_analog *$/.ends kc_analog_twin/' \
        -e 's/^xring lfa lfb /xring vtwa vtwb /' "$dir/kc_analog.sp" > "$dir/kc_analog_twin.sp"
    grep -q '^xring vtwa vtwb ' "$dir/kc_analog_twin.sp" && grep -q '^\.ends kc_analog_twin' "$dir/kc_analog_twin.sp" \
      || fail "cannot make the open-loop twin of kc_analog (its xring line or .ends)"
  fi
  s=$(awk 'BEGIN { printf "%.9e", 30 * 6.283185307179586 * 250e6 }')   # the edge's slope, as tanh(30 sin) at its crossing
  local wfile=loop.txt wvecs="v(ref) v(divo) v(xa.lfa) v(xa.lfb) v(xa.xlf.za) v(xa.xlf.zb) i(vs_ring) i(vs_div) i(vs_buf) i(vs_cp) i(vs_pfd) v(m0) v(m1) v(m2) v(m3) v(m4)"
  [ -z "$twin" ] || wfile=twin.txt wvecs="v(ref) v(divo) v(xa.lfa) v(xa.lfb) v(xa.xlf.za) v(xa.xlf.zb) v(xa.cala) v(xa.calb)$(for n in $pump_ic_nodes; do printf ' v(%s)' "$n"; done)"
  {
    echo "* kiloclock-fracn whole loop${twin:+ (its open-loop twin: the ring at V0 from a source)}, corner $corner, fractional word $word (NINT $nint, FRAC $frac), $cycles reference cycles from R$nreset${sq_note}"
    echo ".include $header"
    echo ".include $netlist"
    echo ".include $dir/$inst.sp"
    [ -z "$twin" ] || echo "Vtw vtw 0 $v0"
    echo ".param wirescale=${KC_WIRESCALE:-1}"
    echo "* supplies, one a budget line"
    for n in ring div buf cp pfd; do echo "Vs_$n vdd_$n 0 {vdd}"; done
    echo "* the SoC's 10 uA bias current, drawn from the pump's line"
    echo "Iiref vdd_cp iref 10u"
    local rk rks=""
    for ((k = 0; k < nreset; k++)); do
      rk=$(awk -v t=${redge[k]} -v l=$pe_ls 'BEGIN { printf "%.6e", t - l }'); rks="$rks${rks:+ }$rk"
      pulses="$pulses${pulses:+ + }tanh($s*(time - $rk)) - tanh($s*(time - $rk - 2n))"
    done
    if [ "$ls_on" = 1 ]; then
      echo "* the reference clock from the SoC: rising through vdd/2 pe_ls = $pe_ls s before $(for ((k = 0; k < nreset; k++)); do printf '%sR%d' "$([ $k = 0 ] || echo ', ')" $k; done) (at $rks s: the"
      echo "* low-spur operating phase in the reset cycles), then at $tref3 s + k * 4 ns (250 MHz, pe_ls + 20 ps before R$nreset); smooth edges"
    else
      echo "* the reference clock from the SoC: rising through vdd/2 at $(for ((k = 0; k < nreset; k++)); do printf '%sR%d' "$([ $k = 0 ] || echo ', ')" $k; done) (${redge[*]:0:nreset} s: zero phase error in the"
      echo "* reset cycles), then at $tref3 s + k * 4 ns (250 MHz, 20 ps before R$nreset); smooth edges, no corners"
    fi
    echo "Bref ref 0 V = (time < $tref3 - 1n ? {vdd}*0.5*($pulses) : {vdd}*0.5*(1 + tanh(30*sin(6.283185307179586*250e6*(time - $tref3)))))"
    # kc_analog's ports (docs/blocks.md): with the filter's switches and the comparator's trim (eq, eqb, hold,
    # holdb, os0..os4, oss) when its subcircuit has them, all from the logic (manual mode: eq = 0, hold = 0, os 0)
    local ctl=""
    if grep -qw eqb <<< "$(sed -n '/^\.subckt kc_analog/,/^[^+.]/p' "$dir/kc_analog.sp")"; then  # no pipe into grep -q
      [ "$logic_if" = new ] || fail "kc_analog has the switch and trim ports: the logic must be the new one (KC_LOGIC_IF)"
      ctl="eq eqb hold holdb os0 os1 os2 os3 os4 oss"
    fi
    # ls (the low-spur configuration, kc_analog's port after oss) from the logic's dout[59] when kc_analog has it
    if grep -qw ls <<< "$(sed -n '/^\.subckt kc_analog/,/^[^+.]/p' "$dir/kc_analog.sp")"; then
      [ -n "$ctl" ] || fail "kc_analog has ls but not the switch and trim ports before it"
      ctl="$ctl ls"
    fi
    [ "$ls_on" = 0 ] || [[ " $ctl " == *" ls "* ]] || fail "the low-spur configuration needs kc_analog's port ls"
    # oe (the output enable, kc_analog's port after ls, to kc_buf's en) when kc_analog has it: tied on, so the
    # loop runs with the output gate on from its start (the snapshot's buffer state is the preset run's, oe on)
    local oe=""
    if grep -qw oe <<< "$(sed -n '/^\.subckt kc_analog/,/^[^+.]/p' "$dir/kc_analog.sp")"; then
      [[ " $ctl " == *" ls "* ]] || fail "kc_analog has oe but not ls before it"
      oe="oe "
      echo "* oe: kc_buf's enable tied on (the logic level) in every run of the bench: the output runs from the start"
      echo "Voe oe 0 {vdd}"
    fi
    echo "xa ${pre}ref iref m0 m1 m2 m3 m4 w4 d0 d1 d2 d3 d4 d5 sgn csel cselb b0 b1 b2 b3 t0 t1 t2 t3 t4"
    echo "+ $ctl${ctl:+ }${oe}divo q out vdd_ring vdd_div vdd_buf vdd_cp vdd_pfd 0 $inst"
    echo "Cload out 0 50f"
    for n in m0 m1 m2 m3 m4 w4 d0 d1 d2 d3 d4 d5 sgn csel cselb b0 b1 b2 b3 t0 t1 t2 t3 t4 $ctl divo q out; do
      echo "Cw_$n $n 0 {0.15f*wirescale*cspread}"
    done
    logic_block "$trst" ref q
    if [ -z "$twin" ]; then
      echo "* the filter at rest at V0 from the start's charge on: both halves, their integrating nodes and their taps,"
      echo "* each below V0 by the jump the logic's first outputs give it (the twin's filter at $tcharge s, deck_preset)"
      awk -v v0=$v0 -v d="$filt_dev" 'BEGIN { n = split(d, x, " "); split("xa.lfa xa.lfb xa.xlf.za xa.xlf.zb xa.cala xa.calb", nm, " ")
        if (n != 6) exit 1; printf ".ic"; for (i = 1; i <= 6; i++) printf " v(%s)=%.9f", nm[i], v0 - x[i]; printf "\n" }' \
        || fail "no start charge of the six filter nodes (deck_preset)"
      if [ -n "$pump_ic" ]; then
        echo "* the pump's floating nodes where the pump leaves them between pulses (the twin at $pump_tread s, R$((ntwin - 1)) - R0,"
        echo "* less the jump the logic's first outputs give them there; deck_preset)"
        echo ".ic $pump_ic"
      fi
    else
      echo "* the filter at V0: both halves, their integrating nodes and their taps"
      echo ".ic v(xa.lfa)=$v0 v(xa.lfb)=$v0 v(xa.xlf.za)=$v0 v(xa.xlf.zb)=$v0 v(xa.cala)=$v0 v(xa.calb)=$v0"
    fi
    echo "* the snapshot of ring, buffer and divider, and the PFD's flip-flops in reset"
    echo ".ic $snap_ic"
    # the transistor PFD's flip-flop nodes (kc_pfd's header); the behavioural PFD has none
    if grep -Eq '[[:space:]]yu[[:space:]]' "$netlist"; then echo ".ic v(xa.xpfd.yu)={vdd} v(xa.xpfd.yd)={vdd}"; fi
    # only the vectors wrdata writes below are kept (the review's measurement at tt: CPU -7%, memory 87 -> 24 MB,
    # loop.txt the same to the byte; docs/loop.md, "The bench for less", saving what is written)
    save_lines $wvecs
    # the loop's deck with the sparse solver (no klu) since the issue "A low-spur configuration": in CI's run of
    # aa17e04 it stopped under KLU with "timestep too small" at tt (40 ns) and at ff (158 ns) and was rerun with the
    # sparse solver both times (370 and 1120 s of transient lost; docs/failures/loop-ff-3ps-ls-circuits.md). The twin
    # keeps KLU first (the sparse rerun after it): with the sparse solver alone the twin at tt stopped at 4 ps and
    # reran at 2 ps, and a loop started on a 2 ps twin's edges is not the 4 ps loop's start (CI's runs of 107f67e and
    # cbd56ba: docs/failures/loop-twin-step-mismatch.md); the presets, twin and loop must share one step.
    if [ "$twin" = twin ]; then echo ".options method=trap rshunt=1e10 klu"; else echo ".options method=trap rshunt=1e10"; fi
    tran_line "$tstop"
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "option numdgt=12"
    echo "run"
    echo "rusage totiter traniter tranpoints trancuriters time"
    echo "wrdata $dir/$wfile $wvecs"
    echo ".endc"
    echo ".end"
  } > $deck
  ngspice_run $deck "$tstop"
}

# ---- steps 1 and 2
# The loop's length from R3: 40 reference cycles (the specification's make loop "runs 40 reference cycles"),
# the lock figures over the last 20 (README.md's lock criterion), the step comparison over the first 20
deck_loop_cycles=40
deck_run() {  # deck_run CYCLES: the preset, then the loop
  deck_preset
  deck_loop "$1"
}

# ---- step 3: figures over the last WINDOW paired cycles; phase.csv holds every cycle (k = 0 is R0's)
# deck_figures WINDOW PATTERN: the same figures with the modulator's pattern E * Tvco taken out of every cycle's
# phase error (kcmeas loop --pattern, E from phase_e's series of the same run: the logic's own m), in
# figures.txt; the series stays phase.csv's, the figures as measured go to figures_raw.txt
deck_figures() {  # deck_figures WINDOW [PATTERN]
  local out=figures.txt opt=(--series phase.csv)
  if [ -n "${2:-}" ]; then mv figures.txt figures_raw.txt; opt=(--pattern "$2"); fi
  # With ls = 1 the loop holds pe - E Tvco at about pe_ls (deck_ls_pe; 930 ps or so at 4.1 GHz), not at 0: the
  # no-slip test's 500 ps band is then taken above pe_ls, |pe - E Tvco| < pe_ls + 500 ps (kcmeas loop --slip-ps);
  # the settling and frequency tests do not see a static offset
  [ "$ls_on" = 0 ] || opt+=(--slip-ps "$(awk -v p=$pe_ls 'BEGIN { printf "%.1f", p * 1e12 + 500 }')")
  "$kcmeas" loop --wave loop.txt --ref 'v(ref)' --div 'v(divo)' --vth "$vth" \
    --fref $fref --nfrac "$nfrac" --window "$1" --vdd "$vdd" \
    --supply ring='i(vs_ring)' --supply divider='i(vs_div)' --supply buffer='i(vs_buf)' \
    --supply pump_dac_bias='i(vs_cp)' --supply pfd_comparator='i(vs_pfd)' "${opt[@]}" > $out \
    || fail "kcmeas loop failed on $dir/loop.txt"
}

# phase_e SERIES OUT: the transistor run's phase series with its own modulator pattern E (VCO periods), read from
# the logic's outputs in the run: m at each divider edge (m is still around the rising edge; the logic changes it
# after the fall), E = 0 at R3 (row 3, modulated edge 0, logic/README.md) and E(k+1) = E(k) + m(k) - nfrac, so
# pe = E * Tvco + the loop's own response. Also the filter halves' mean at each reference edge, less V0 (mV).
phase_e() {
  awk -F, -v n=$nfrac -v vt=$vth -v v0=$v0 -v r=$nreset -v wave=loop.txt '
    NR == FNR { if (FNR > 1) { k[FNR - 2] = $1; tr[FNR - 2] = $2; pe[FNR - 2] = $3; nr = FNR - 1 } next }
    END {
      # the times to sample: each divider edge (m) and each reference edge (filter), in order
      getline hdr < wave; nc = split(hdr, h, " ")
      for (i = 1; i <= nc; i++) col[h[i]] = i
      for (b = 0; b < 5; b++) if (!(("v(m" b ")") in col)) { print "phase_e: no v(m" b ") in " wave > "/dev/stderr"; exit 1 }
      j = 0; jr = 0
      while ((getline line < wave) > 0) {
        split(line, f, " "); t = f[1] * 1e9
        while (j < nr && t >= tr[j] + pe[j] / 1000) {
          m = 0; for (b = 0; b < 5; b++) if (f[col["v(m" b ")"]] > vt) m += 2 ^ b
          mm[j++] = m
        }
        while (jr < nr && t >= tr[jr]) { vm[jr++] = ((f[col["v(xa.lfa)"]] + f[col["v(xa.lfb)"]]) / 2 - v0) * 1e3 }
      }
      if (j < nr || jr < nr) { print "phase_e: the wave ends before the last edge" > "/dev/stderr"; exit 1 }
      e[r] = 0
      for (i = r; i < nr - 1; i++) e[i + 1] = e[i] + mm[i] - n
      for (i = r - 1; i >= 0; i--) e[i] = e[i + 1] - (mm[i] - n)
      print "k,t_ref_ns,pe_ps,E,m,vc_mv"
      for (i = 0; i < nr; i++) printf "%d,%.6f,%.4f,%.8f,%d,%.4f\n", k[i], tr[i], pe[i], e[i], mm[i], vm[i]
    }' "$1" > "$2" || fail "cannot read the modulator pattern from $dir/loop.txt"
}

# five-cycle means from R3 on (rows k >= 3 of phase_e's series): of the phase error pe, of the loop's own response
# pe - E * Tvco, and of the filter halves' mean less V0 (mV)
five_cycle_means() {  # five_cycle_means SERIES_WITH_E COLUMN(pe|phi|vc)
  awk -F, -v what=$2 -v r=$nreset -v tv=$(awk -v n=$nfrac -v f=$fref 'BEGIN { print 1e12 / (n * f) }') '
    NR > 1 && $1 >= r { k = $1 - r; x = what == "pe" ? $3 : what == "phi" ? $3 - $4 * tv : $6
      s[int(k / 5)] += x; n[int(k / 5)]++ }
    END { for (i = 0; i in n; i++) printf "%s%.1f", (i ? ", " : ""), s[i] / n[i]; printf "\n" }' "$1"
}
