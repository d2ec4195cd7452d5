* kc_div block bench body (included after header.sp, clock.sp and stim.sp written by run.sh)
* header.sp defines: models, .temp, vdd rspread cspread wirescale, fin (Hz), tstop, tmax,
* tpw (power window start) ; clock.sp: ckp/ckn sources ; stim.sp: m0..m4 and w4 sources and .meas lines.

.options method=trap
Vdd vdd 0 pwl(0 0 100p {vdd})
X1 ckp ckn m0 m1 m2 m3 m4 w4 divo en vdd 0 kc_div
* loads: a PFD input plus wire on divo, a DAC switch gate plus wire on en
Cdivo divo 0 1f
Cen en 0 1f
* supply power over the measured window (ideal clock and m sources are outside the block)
.meas tran ivdd avg i(Vdd) from={tpw} to={tstop}
.meas tran power_mw param='-ivdd*vdd*1000'
.tran 1p {tstop} 0 {tmax} uic
.end
