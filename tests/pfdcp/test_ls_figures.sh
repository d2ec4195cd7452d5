#!/usr/bin/env bash
# tests/pfdcp/test_ls_figures.sh: tests of ls_figures (benches/pfdcp/ls.sh), the low-spur check's figures from the
# charges a period against pe (make pfdcp-ls-test). Known answers on synthetic lines (Q in fC, pe in ps) through
# the project's kcmeas qlin: the slope ratio to the plain PFD's, the zero crossing pe0 (the sweep's centre added
# back), the largest residual, a factor of 2 and a swapped sign that must show, the worst of the two widths picked
# in both orders, and inputs that must fail. Last line "N passed, M failed".
set -uo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
source "$root/benches/pfdcp/ls.sh"
kcmeas=$root/build/meas/kcmeas
pass=0 failn=0
ok() { if [ "$1" = 0 ]; then pass=$((pass + 1)); else failn=$((failn + 1)); echo "FAIL: $2"; fi; }
[ -x "$kcmeas" ]; ok $? "kcmeas is built ($kcmeas)"
fig() { sed -n "s/^$1 = //p" <<< "$2" | head -n 1; }
near() { awk -v a="$1" -v b="$2" -v t="$3" 'BEGIN { d = a - b; if (d < 0) d = -d; exit !(a != "" && d <= t) }'; }
# the bench's own phases: 0 .. 7.5 VCO periods at 4.1 GHz, centre 3.75
dts=$(ls_dts | awk -v s=$ls_nskip '{ for (i = s + 1; i <= NF; i++) printf "%s%s", (i > s + 1 ? "," : ""), $i }')
line() {  # line SLOPE PE0 [K DQ]: the charges slope (pe - pe0) at the phases, point K (1-based) moved by DQ
  awk -v d="$dts" -v g="$1" -v p="$2" -v k="${3:-0}" -v e="${4:-0}" 'BEGIN { n = split(d, a, ",")
    for (i = 1; i <= n; i++) printf "%s%.6f", (i > 1 ? "," : ""), g * (a[i] - p) + (i == k ? e : 0) }'
}
qp=$(line 0.1 -45)                    # the plain PFD for pe > 0: I_up (pe + tr) - I_dn tr, slope 0.1 fC/ps
q4=$(line 0.1 930)
q2=$(line 0.101 442 5 0.2)            # 1% steeper, one point 0.2 fC off the line
out=$(ls_figures "$kcmeas" "$dts" "$ls_centre_ps" "$q4" "$q2" "$qp"); ok $? "runs"
near "$(fig ls_gain_ratio_w4 "$out")" 1 1e-4; ok $? "w4 slope ratio 1 ($(fig ls_gain_ratio_w4 "$out"))"
near "$(fig ls_pe0_ps_w4 "$out")" 930 0.05; ok $? "w4 pe0 930 ps ($(fig ls_pe0_ps_w4 "$out"))"
near "$(fig ls_resid_max_fc_w4 "$out")" 0 1e-3; ok $? "w4 on the line ($(fig ls_resid_max_fc_w4 "$out"))"
near "$(fig ls_gain_ratio_w2 "$out")" 1.01 2e-3; ok $? "w2 slope ratio 1.01 ($(fig ls_gain_ratio_w2 "$out"))"
near "$(fig ls_pe0_ps_w2 "$out")" 442 3; ok $? "w2 pe0 442 ps ($(fig ls_pe0_ps_w2 "$out"))"
awk -v r="$(fig ls_resid_max_fc_w2 "$out")" 'BEGIN { exit !(r > 0.15 && r < 0.2) }'; ok $? "w2's moved point as its largest residual ($(fig ls_resid_max_fc_w2 "$out"))"
near "$(fig ls_gain_ratio "$out")" 1.01 2e-3; ok $? "the worst ratio is w2's ($(fig ls_gain_ratio "$out"))"
near "$(fig ls_resid_max_fc "$out")" "$(fig ls_resid_max_fc_w2 "$out")" 1e-9; ok $? "the worst residual is w2's"
near "$(fig ls_plain_gain_fc_per_ps "$out")" 0.1 1e-6; ok $? "the plain slope 0.1 fC/ps"
near "$(fig ls_plain_resid_max_fc "$out")" 0 1e-3; ok $? "the plain line's residual 0"
# the other order: the worse width is w4
out=$(ls_figures "$kcmeas" "$dts" "$ls_centre_ps" "$(line 0.098 930 3 -0.3)" "$(line 0.1 442)" "$qp")
near "$(fig ls_gain_ratio "$out")" 0.98 2e-3; ok $? "the worst ratio is w4's in the other order ($(fig ls_gain_ratio "$out"))"
near "$(fig ls_resid_max_fc "$out")" "$(fig ls_resid_max_fc_w4 "$out")" 1e-9; ok $? "the worst residual is w4's in the other order"
# a factor of 2 in the slope shows in the ratio and moves nothing else
out=$(ls_figures "$kcmeas" "$dts" "$ls_centre_ps" "$(line 0.2 930)" "$(line 0.1 442)" "$qp")
near "$(fig ls_gain_ratio_w4 "$out")" 2 1e-3; ok $? "a slope twice the plain's reads 2"
near "$(fig ls_pe0_ps_w4 "$out")" 930 0.05; ok $? "and its pe0 stays 930"
# a wrong sign (charge falling with pe) is refused; so is a plain slope of the wrong sign
ls_figures "$kcmeas" "$dts" "$ls_centre_ps" "$(line -0.1 930)" "$q2" "$qp" > /dev/null; [ $? != 0 ]; ok $? "a falling w4 line fails"
ls_figures "$kcmeas" "$dts" "$ls_centre_ps" "$q4" "$q2" "$(line -0.1 0)" > /dev/null; [ $? != 0 ]; ok $? "a falling plain line fails"
# garbled and missing inputs
ls_figures "$kcmeas" "$dts" "$ls_centre_ps" "${q4/,/,x}" "$q2" "$qp" > /dev/null; [ $? != 0 ]; ok $? "a charge that is not a number fails"
ls_figures "$kcmeas" "${dts/,/,y}" "$ls_centre_ps" "$q4" "$q2" "$qp" > /dev/null; [ $? != 0 ]; ok $? "a phase that is not a number fails"
ls_figures "$kcmeas" "$dts" "$ls_centre_ps" "${q4%,*}" "$q2" "$qp" > /dev/null; [ $? != 0 ]; ok $? "a charge list one short fails"
ls_figures "$kcmeas" "$dts" "$ls_centre_ps" "" "$q2" "$qp" > /dev/null; [ $? != 0 ]; ok $? "an empty charge list fails"
ls_figures "$root/build/no-such-kcmeas" "$dts" "$ls_centre_ps" "$q4" "$q2" "$qp" > /dev/null 2>&1; [ $? != 0 ]; ok $? "a missing kcmeas fails"
echo "$pass passed, $failn failed"
[ $failn = 0 ]
