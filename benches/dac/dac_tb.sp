* DAC bench body: charge per pulse of kc_dac (included after the corner header and the circuit).
* Written by gen_tb.sh from seq.txt. One reference period (4 ns) per line of the table below; en rises
* at 2 ns + k*4 ns and is high for 488 ps at 50 % (2 VCO periods at 4.1 GHz, 15 ps edges). Code, sign
* and trim change at en + 2.5 ns, between pulses, as the logic does. The charge of period k is the
* integral of the current into the filter source over [en - 0.5 ns, en + 2.0 ns]: it holds the pulse and
* its switching transients. Positive charge = sourced into the filter. Rows named w are settling periods
* (first period, trim changes). The first period runs code 63: the DC operating point at ff, -40 C does
* not converge with code 0 (NaN at iref; see the failure note on the DAC bench). Table (k: code sgn trim name):
*   0: 63 0 16 w
*   1: 0 0 16 q0p
*   2: 1 0 16 q1p
*   3: 2 0 16 q2p
*   4: 3 0 16 q3p
*   5: 4 0 16 q4p
*   6: 8 0 16 q8p
*   7: 16 0 16 q16p
*   8: 31 0 16 q31p
*   9: 32 0 16 q32p
*   10: 62 0 16 q62p
*   11: 63 0 16 q63p
*   12: 0 1 16 q0n
*   13: 1 1 16 q1n
*   14: 2 1 16 q2n
*   15: 3 1 16 q3n
*   16: 4 1 16 q4n
*   17: 8 1 16 q8n
*   18: 16 1 16 q16n
*   19: 31 1 16 q31n
*   20: 32 1 16 q32n
*   21: 62 1 16 q62n
*   22: 63 1 16 q63n
*   23: 0 0 0 w
*   24: 63 0 0 q63pt0
*   25: 63 1 0 q63nt0
*   26: 0 0 31 w
*   27: 63 0 31 q63pt31
*   28: 63 1 31 q63nt31
*   29: 0 0 16 w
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
Vd0 d0 0 PWL(0 {1*vdd} 4490p {1*vdd} 4510p {0*vdd} 8490p {0*vdd} 8510p {1*vdd} 12490p {1*vdd} 12510p {0*vdd} 16490p {0*vdd} 16510p {1*vdd} 20490p {1*vdd} 20510p {0*vdd} 32490p {0*vdd} 32510p {1*vdd} 36490p {1*vdd} 36510p {0*vdd} 44490p {0*vdd} 44510p {1*vdd} 48490p {1*vdd} 48510p {0*vdd} 52490p {0*vdd} 52510p {1*vdd} 56490p {1*vdd} 56510p {0*vdd} 60490p {0*vdd} 60510p {1*vdd} 64490p {1*vdd} 64510p {0*vdd} 76490p {0*vdd} 76510p {1*vdd} 80490p {1*vdd} 80510p {0*vdd} 88490p {0*vdd} 88510p {1*vdd} 92490p {1*vdd} 92510p {0*vdd} 96490p {0*vdd} 96510p {1*vdd} 104490p {1*vdd} 104510p {0*vdd} 108490p {0*vdd} 108510p {1*vdd} 116490p {1*vdd} 116510p {0*vdd})
Vd1 d1 0 PWL(0 {1*vdd} 4490p {1*vdd} 4510p {0*vdd} 12490p {0*vdd} 12510p {1*vdd} 20490p {1*vdd} 20510p {0*vdd} 32490p {0*vdd} 32510p {1*vdd} 36490p {1*vdd} 36510p {0*vdd} 40490p {0*vdd} 40510p {1*vdd} 48490p {1*vdd} 48510p {0*vdd} 56490p {0*vdd} 56510p {1*vdd} 64490p {1*vdd} 64510p {0*vdd} 76490p {0*vdd} 76510p {1*vdd} 80490p {1*vdd} 80510p {0*vdd} 84490p {0*vdd} 84510p {1*vdd} 92490p {1*vdd} 92510p {0*vdd} 96490p {0*vdd} 96510p {1*vdd} 104490p {1*vdd} 104510p {0*vdd} 108490p {0*vdd} 108510p {1*vdd} 116490p {1*vdd} 116510p {0*vdd})
Vd2 d2 0 PWL(0 {1*vdd} 4490p {1*vdd} 4510p {0*vdd} 20490p {0*vdd} 20510p {1*vdd} 24490p {1*vdd} 24510p {0*vdd} 32490p {0*vdd} 32510p {1*vdd} 36490p {1*vdd} 36510p {0*vdd} 40490p {0*vdd} 40510p {1*vdd} 48490p {1*vdd} 48510p {0*vdd} 64490p {0*vdd} 64510p {1*vdd} 68490p {1*vdd} 68510p {0*vdd} 76490p {0*vdd} 76510p {1*vdd} 80490p {1*vdd} 80510p {0*vdd} 84490p {0*vdd} 84510p {1*vdd} 92490p {1*vdd} 92510p {0*vdd} 96490p {0*vdd} 96510p {1*vdd} 104490p {1*vdd} 104510p {0*vdd} 108490p {0*vdd} 108510p {1*vdd} 116490p {1*vdd} 116510p {0*vdd})
Vd3 d3 0 PWL(0 {1*vdd} 4490p {1*vdd} 4510p {0*vdd} 24490p {0*vdd} 24510p {1*vdd} 28490p {1*vdd} 28510p {0*vdd} 32490p {0*vdd} 32510p {1*vdd} 36490p {1*vdd} 36510p {0*vdd} 40490p {0*vdd} 40510p {1*vdd} 48490p {1*vdd} 48510p {0*vdd} 68490p {0*vdd} 68510p {1*vdd} 72490p {1*vdd} 72510p {0*vdd} 76490p {0*vdd} 76510p {1*vdd} 80490p {1*vdd} 80510p {0*vdd} 84490p {0*vdd} 84510p {1*vdd} 92490p {1*vdd} 92510p {0*vdd} 96490p {0*vdd} 96510p {1*vdd} 104490p {1*vdd} 104510p {0*vdd} 108490p {0*vdd} 108510p {1*vdd} 116490p {1*vdd} 116510p {0*vdd})
Vd4 d4 0 PWL(0 {1*vdd} 4490p {1*vdd} 4510p {0*vdd} 28490p {0*vdd} 28510p {1*vdd} 36490p {1*vdd} 36510p {0*vdd} 40490p {0*vdd} 40510p {1*vdd} 48490p {1*vdd} 48510p {0*vdd} 72490p {0*vdd} 72510p {1*vdd} 80490p {1*vdd} 80510p {0*vdd} 84490p {0*vdd} 84510p {1*vdd} 92490p {1*vdd} 92510p {0*vdd} 96490p {0*vdd} 96510p {1*vdd} 104490p {1*vdd} 104510p {0*vdd} 108490p {0*vdd} 108510p {1*vdd} 116490p {1*vdd} 116510p {0*vdd})
Vd5 d5 0 PWL(0 {1*vdd} 4490p {1*vdd} 4510p {0*vdd} 36490p {0*vdd} 36510p {1*vdd} 48490p {1*vdd} 48510p {0*vdd} 80490p {0*vdd} 80510p {1*vdd} 92490p {1*vdd} 92510p {0*vdd} 96490p {0*vdd} 96510p {1*vdd} 104490p {1*vdd} 104510p {0*vdd} 108490p {0*vdd} 108510p {1*vdd} 116490p {1*vdd} 116510p {0*vdd})
Vsgn sgn 0 PWL(0 {0*vdd} 48490p {0*vdd} 48510p {1*vdd} 92490p {1*vdd} 92510p {0*vdd} 100490p {0*vdd} 100510p {1*vdd} 104490p {1*vdd} 104510p {0*vdd} 112490p {0*vdd} 112510p {1*vdd} 116490p {1*vdd} 116510p {0*vdd})
Vt0 t0 0 PWL(0 {0*vdd} 104490p {0*vdd} 104510p {1*vdd} 116490p {1*vdd} 116510p {0*vdd})
Vt1 t1 0 PWL(0 {0*vdd} 104490p {0*vdd} 104510p {1*vdd} 116490p {1*vdd} 116510p {0*vdd})
Vt2 t2 0 PWL(0 {0*vdd} 104490p {0*vdd} 104510p {1*vdd} 116490p {1*vdd} 116510p {0*vdd})
Vt3 t3 0 PWL(0 {0*vdd} 104490p {0*vdd} 104510p {1*vdd} 116490p {1*vdd} 116510p {0*vdd})
Vt4 t4 0 PWL(0 {1*vdd} 92490p {1*vdd} 92510p {0*vdd} 104490p {0*vdd} 104510p {1*vdd})

.control
set width=200
tran 1p 122n 0 1p
meas tran cs avg v(csel) from=0 to=1n
meas tran vd avg v(vdd) from=0 to=1n
let c = cs/vd
meas tran a_q0p integ i(vlfa) from=5500p to=8000p
meas tran b_q0p integ i(vlfb) from=5500p to=8000p
let q0p = 1e15*(a_q0p*c + b_q0p*(1-c))
let o_q0p = 1e15*(a_q0p*(1-c) + b_q0p*c)
meas tran a_q1p integ i(vlfa) from=9500p to=12000p
meas tran b_q1p integ i(vlfb) from=9500p to=12000p
let q1p = 1e15*(a_q1p*c + b_q1p*(1-c))
let o_q1p = 1e15*(a_q1p*(1-c) + b_q1p*c)
meas tran a_q2p integ i(vlfa) from=13500p to=16000p
meas tran b_q2p integ i(vlfb) from=13500p to=16000p
let q2p = 1e15*(a_q2p*c + b_q2p*(1-c))
let o_q2p = 1e15*(a_q2p*(1-c) + b_q2p*c)
meas tran a_q3p integ i(vlfa) from=17500p to=20000p
meas tran b_q3p integ i(vlfb) from=17500p to=20000p
let q3p = 1e15*(a_q3p*c + b_q3p*(1-c))
let o_q3p = 1e15*(a_q3p*(1-c) + b_q3p*c)
meas tran a_q4p integ i(vlfa) from=21500p to=24000p
meas tran b_q4p integ i(vlfb) from=21500p to=24000p
let q4p = 1e15*(a_q4p*c + b_q4p*(1-c))
let o_q4p = 1e15*(a_q4p*(1-c) + b_q4p*c)
meas tran a_q8p integ i(vlfa) from=25500p to=28000p
meas tran b_q8p integ i(vlfb) from=25500p to=28000p
let q8p = 1e15*(a_q8p*c + b_q8p*(1-c))
let o_q8p = 1e15*(a_q8p*(1-c) + b_q8p*c)
meas tran a_q16p integ i(vlfa) from=29500p to=32000p
meas tran b_q16p integ i(vlfb) from=29500p to=32000p
let q16p = 1e15*(a_q16p*c + b_q16p*(1-c))
let o_q16p = 1e15*(a_q16p*(1-c) + b_q16p*c)
meas tran a_q31p integ i(vlfa) from=33500p to=36000p
meas tran b_q31p integ i(vlfb) from=33500p to=36000p
let q31p = 1e15*(a_q31p*c + b_q31p*(1-c))
let o_q31p = 1e15*(a_q31p*(1-c) + b_q31p*c)
meas tran a_q32p integ i(vlfa) from=37500p to=40000p
meas tran b_q32p integ i(vlfb) from=37500p to=40000p
let q32p = 1e15*(a_q32p*c + b_q32p*(1-c))
let o_q32p = 1e15*(a_q32p*(1-c) + b_q32p*c)
meas tran a_q62p integ i(vlfa) from=41500p to=44000p
meas tran b_q62p integ i(vlfb) from=41500p to=44000p
let q62p = 1e15*(a_q62p*c + b_q62p*(1-c))
let o_q62p = 1e15*(a_q62p*(1-c) + b_q62p*c)
meas tran a_q63p integ i(vlfa) from=45500p to=48000p
meas tran b_q63p integ i(vlfb) from=45500p to=48000p
let q63p = 1e15*(a_q63p*c + b_q63p*(1-c))
let o_q63p = 1e15*(a_q63p*(1-c) + b_q63p*c)
meas tran a_q0n integ i(vlfa) from=49500p to=52000p
meas tran b_q0n integ i(vlfb) from=49500p to=52000p
let q0n = 1e15*(a_q0n*c + b_q0n*(1-c))
let o_q0n = 1e15*(a_q0n*(1-c) + b_q0n*c)
meas tran a_q1n integ i(vlfa) from=53500p to=56000p
meas tran b_q1n integ i(vlfb) from=53500p to=56000p
let q1n = 1e15*(a_q1n*c + b_q1n*(1-c))
let o_q1n = 1e15*(a_q1n*(1-c) + b_q1n*c)
meas tran a_q2n integ i(vlfa) from=57500p to=60000p
meas tran b_q2n integ i(vlfb) from=57500p to=60000p
let q2n = 1e15*(a_q2n*c + b_q2n*(1-c))
let o_q2n = 1e15*(a_q2n*(1-c) + b_q2n*c)
meas tran a_q3n integ i(vlfa) from=61500p to=64000p
meas tran b_q3n integ i(vlfb) from=61500p to=64000p
let q3n = 1e15*(a_q3n*c + b_q3n*(1-c))
let o_q3n = 1e15*(a_q3n*(1-c) + b_q3n*c)
meas tran a_q4n integ i(vlfa) from=65500p to=68000p
meas tran b_q4n integ i(vlfb) from=65500p to=68000p
let q4n = 1e15*(a_q4n*c + b_q4n*(1-c))
let o_q4n = 1e15*(a_q4n*(1-c) + b_q4n*c)
meas tran a_q8n integ i(vlfa) from=69500p to=72000p
meas tran b_q8n integ i(vlfb) from=69500p to=72000p
let q8n = 1e15*(a_q8n*c + b_q8n*(1-c))
let o_q8n = 1e15*(a_q8n*(1-c) + b_q8n*c)
meas tran a_q16n integ i(vlfa) from=73500p to=76000p
meas tran b_q16n integ i(vlfb) from=73500p to=76000p
let q16n = 1e15*(a_q16n*c + b_q16n*(1-c))
let o_q16n = 1e15*(a_q16n*(1-c) + b_q16n*c)
meas tran a_q31n integ i(vlfa) from=77500p to=80000p
meas tran b_q31n integ i(vlfb) from=77500p to=80000p
let q31n = 1e15*(a_q31n*c + b_q31n*(1-c))
let o_q31n = 1e15*(a_q31n*(1-c) + b_q31n*c)
meas tran a_q32n integ i(vlfa) from=81500p to=84000p
meas tran b_q32n integ i(vlfb) from=81500p to=84000p
let q32n = 1e15*(a_q32n*c + b_q32n*(1-c))
let o_q32n = 1e15*(a_q32n*(1-c) + b_q32n*c)
meas tran a_q62n integ i(vlfa) from=85500p to=88000p
meas tran b_q62n integ i(vlfb) from=85500p to=88000p
let q62n = 1e15*(a_q62n*c + b_q62n*(1-c))
let o_q62n = 1e15*(a_q62n*(1-c) + b_q62n*c)
meas tran a_q63n integ i(vlfa) from=89500p to=92000p
meas tran b_q63n integ i(vlfb) from=89500p to=92000p
let q63n = 1e15*(a_q63n*c + b_q63n*(1-c))
let o_q63n = 1e15*(a_q63n*(1-c) + b_q63n*c)
meas tran a_q63pt0 integ i(vlfa) from=97500p to=100000p
meas tran b_q63pt0 integ i(vlfb) from=97500p to=100000p
let q63pt0 = 1e15*(a_q63pt0*c + b_q63pt0*(1-c))
let o_q63pt0 = 1e15*(a_q63pt0*(1-c) + b_q63pt0*c)
meas tran a_q63nt0 integ i(vlfa) from=101500p to=104000p
meas tran b_q63nt0 integ i(vlfb) from=101500p to=104000p
let q63nt0 = 1e15*(a_q63nt0*c + b_q63nt0*(1-c))
let o_q63nt0 = 1e15*(a_q63nt0*(1-c) + b_q63nt0*c)
meas tran a_q63pt31 integ i(vlfa) from=109500p to=112000p
meas tran b_q63pt31 integ i(vlfb) from=109500p to=112000p
let q63pt31 = 1e15*(a_q63pt31*c + b_q63pt31*(1-c))
let o_q63pt31 = 1e15*(a_q63pt31*(1-c) + b_q63pt31*c)
meas tran a_q63nt31 integ i(vlfa) from=113500p to=116000p
meas tran b_q63nt31 integ i(vlfb) from=113500p to=116000p
let q63nt31 = 1e15*(a_q63nt31*c + b_q63nt31*(1-c))
let o_q63nt31 = 1e15*(a_q63nt31*(1-c) + b_q63nt31*c)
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
