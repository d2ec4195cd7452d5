#!/usr/bin/env bash
# Writes dac_tb.sp (the DAC bench body) from seq.txt: stimulus PWLs and the charge integrals.
# Run once after editing seq.txt; dac_tb.sp is the checked-in result. It computes no figure itself.
set -euo pipefail
cd "$(dirname "$0")"
SEQ=seq.txt
N=$(wc -l < $SEQ)
{
cat <<'E'
* DAC bench body: charge per pulse of kc_dac (included after the corner header and the circuit).
* Written by gen_tb.sh from seq.txt. One reference period (4 ns) per line of the table below; en rises
* at 2 ns + k*4 ns and is high for 488 ps at 50 % (2 VCO periods at 4.1 GHz, 15 ps edges). Code, sign
* and trim change at en + 2.5 ns, between pulses, as the logic does. The charge of period k is the
* integral of the current into the filter source over [en - 0.5 ns, en + 2.0 ns]: it holds the pulse and
* its switching transients. Positive charge = sourced into the filter. Rows named w are settling periods
* (first period, trim changes). The first period runs code 63: the DC operating point at ff, -40 C does
* not converge with code 0 (NaN at iref; see the failure note on the DAC bench). Table (k: code sgn trim name):
E
k=0; while read c s t n; do echo "*   $k: $c $s $t $n"; k=$((k+1)); done < $SEQ
cat <<'E'
* The header (written by run.sh) gives the models, .temp, vdd rspread cspread wirescale, vlf (the filter
* voltage) and cselv (1: output into lfa, 0: into lfb).
* noopiter and rshunt = 1e9 (0.7 nA at the supply, against the 0.8 uA LSB): the operating point at ff with the
* cascoded kc_dac of the issue "Analog margins" did not converge without them (the failure note on the DAC bench).
.options method=trap noopiter rshunt=1e9
Vvdd vdd 0 {vdd}
Iref iref 0 10u
Vlfa lfa 0 {vlf}
Vlfb lfb 0 {vlf}
Vcsel  csel  0 {cselv*vdd}
Vcselb cselb 0 {(1-cselv)*vdd}
Ven en 0 PULSE(0 {vdd} 2n 15p 15p 473p 4n)
Xdac d0 d1 d2 d3 d4 d5 sgn en t0 t1 t2 t3 t4 csel cselb lfa lfb iref vdd 0 kc_dac
E
pwl() { # signal name, then a function printing its bit for (code sgn trim)
  local name=$1 ; shift
  local line="V$name $name 0 PWL(0 " prev="" k=0 v tc
  while read c s t n; do
    v=$("$@" $c $s $t)
    if [ -z "$prev" ]; then line="$line{$v*vdd}"
    elif [ "$v" != "$prev" ]; then tc=$((2000+(k-1)*4000+2500)); line="$line $((tc-10))p {$prev*vdd} $((tc+10))p {$v*vdd}"; fi
    prev=$v; k=$((k+1))
  done < $SEQ
  echo "$line)"
}
bd() { local b=$1; shift; echo $(( ($1 >> b) & 1 )); }
bs() { echo $2; }
bt() { local b=$1; shift; echo $(( ($3 >> b) & 1 )); }
for i in 0 1 2 3 4 5; do pwl d$i bd $i; done
pwl sgn bs
for i in 0 1 2 3 4; do pwl t$i bt $i; done
echo
echo ".control"
echo "set width=200"
echo "tran 1p $((N*4+2))n 0 1p"
echo "meas tran cs avg v(csel) from=0 to=1n"
echo "meas tran vd avg v(vdd) from=0 to=1n"
echo "let c = cs/vd"
k=0; while read c s t n; do
  if [ "$n" != w ]; then f=$((2000+k*4000-500)); to=$((2000+k*4000+2000))
    echo "meas tran a_$n integ i(vlfa) from=${f}p to=${to}p"
    echo "meas tran b_$n integ i(vlfb) from=${f}p to=${to}p"
    echo "let $n = 1e15*(a_$n*c + b_$n*(1-c))"
    echo "let o_$n = 1e15*(a_$n*(1-c) + b_$n*c)"
  fi; k=$((k+1)); done < $SEQ
cat <<'E'
* ---- figures (ngspice vector arithmetic on the measured charges; fC) ----
let lsb_fc = (q63p - q0p)/63
let lsb_sink_fc = (q0n - q63n)/63
let fs_fc = q63p
let fs_sink_fc = -q63n
let lsb_ideal_fc = 1e15*488e-12*50e-6/63
let gain_err_pct = 100*(lsb_fc/lsb_ideal_fc - 1)
let gain_err_sink_pct = 100*(lsb_sink_fc/lsb_ideal_fc - 1)
let sign_mismatch_pct = 100*(fs_fc - fs_sink_fc)/((fs_fc + fs_sink_fc)/2)
let q0_src_fc = q0p
let q0_sink_fc = q0n
* end-point INL at the codes run, both signs (sink charges negated)
let inl = vector(18)
let inl[0]  = (q1p  - q0p -  1*lsb_fc)/lsb_fc
let inl[1]  = (q2p  - q0p -  2*lsb_fc)/lsb_fc
let inl[2]  = (q3p  - q0p -  3*lsb_fc)/lsb_fc
let inl[3]  = (q4p  - q0p -  4*lsb_fc)/lsb_fc
let inl[4]  = (q8p  - q0p -  8*lsb_fc)/lsb_fc
let inl[5]  = (q16p - q0p - 16*lsb_fc)/lsb_fc
let inl[6]  = (q31p - q0p - 31*lsb_fc)/lsb_fc
let inl[7]  = (q32p - q0p - 32*lsb_fc)/lsb_fc
let inl[8]  = (q62p - q0p - 62*lsb_fc)/lsb_fc
let inl[9]  = (q0n - q1n  -  1*lsb_sink_fc)/lsb_sink_fc
let inl[10] = (q0n - q2n  -  2*lsb_sink_fc)/lsb_sink_fc
let inl[11] = (q0n - q3n  -  3*lsb_sink_fc)/lsb_sink_fc
let inl[12] = (q0n - q4n  -  4*lsb_sink_fc)/lsb_sink_fc
let inl[13] = (q0n - q8n  -  8*lsb_sink_fc)/lsb_sink_fc
let inl[14] = (q0n - q16n - 16*lsb_sink_fc)/lsb_sink_fc
let inl[15] = (q0n - q31n - 31*lsb_sink_fc)/lsb_sink_fc
let inl[16] = (q0n - q32n - 32*lsb_sink_fc)/lsb_sink_fc
let inl[17] = (q0n - q62n - 62*lsb_sink_fc)/lsb_sink_fc
let inl_lsb_max = vecmax(abs(inl))
* DNL at the adjacent code pairs run: 0-1 1-2 2-3 3-4 31-32 62-63, both signs
let dnl = vector(12)
let dnl[0]  = (q1p  - q0p )/lsb_fc - 1
let dnl[1]  = (q2p  - q1p )/lsb_fc - 1
let dnl[2]  = (q3p  - q2p )/lsb_fc - 1
let dnl[3]  = (q4p  - q3p )/lsb_fc - 1
let dnl[4]  = (q32p - q31p)/lsb_fc - 1
let dnl[5]  = (q63p - q62p)/lsb_fc - 1
let dnl[6]  = (q0n  - q1n )/lsb_sink_fc - 1
let dnl[7]  = (q1n  - q2n )/lsb_sink_fc - 1
let dnl[8]  = (q2n  - q3n )/lsb_sink_fc - 1
let dnl[9]  = (q3n  - q4n )/lsb_sink_fc - 1
let dnl[10] = (q31n - q32n)/lsb_sink_fc - 1
let dnl[11] = (q62n - q63n)/lsb_sink_fc - 1
let dnl_lsb_max = vecmax(abs(dnl))
* trim, relative to trim 16 at code 63
let trim_min_pct = 100*q63pt0/q63p
let trim_max_pct = 100*q63pt31/q63p
let trim_step_pct = (trim_max_pct - trim_min_pct)/31
let trim_min_sink_pct = 100*q63nt0/q63n
let trim_max_sink_pct = 100*q63nt31/q63n
* charge reaching the other filter half at full scale (should be about zero)
let other_half_fc = vecmax(abs(o_q63p)) + 0
let other_half_sink_fc = o_q63n
* power over the whole sequence after the first period
meas tran ivdd avg i(vvdd) from=4n to=118n
let power_uw = -1e6*ivdd*vd
meas tran vdmp avg v(xdac.dmp) from=1n to=1.8n
print lsb_fc lsb_sink_fc fs_fc fs_sink_fc gain_err_pct gain_err_sink_pct inl_lsb_max dnl_lsb_max
print sign_mismatch_pct trim_min_pct trim_max_pct trim_step_pct trim_min_sink_pct trim_max_sink_pct
print q0_src_fc q0_sink_fc other_half_fc other_half_sink_fc power_uw vdmp
print q1p q2p q4p q8p q16p q32p q63p q1n q2n q4n q8n q16n q32n q63n
.endc
E
} > dac_tb.sp
