# benches/osc: ring VCO + output buffer tuning bench

`sh benches/osc/run.sh CORNER [full|quick]` (or `make osc CORNER=tt|ss|ff`), outputs in build/osc/CORNER/.

- osc_body.sp: kc_ring with kc_buf on op/on (out loaded 10 fF + 0.15 fF), a divider input stand-in
  (one 2/2-fin l=20n inverter on each of op and on, 0.3 fF each), port wire loads on op/on, vca/vcb DC,
  band bits DC. Ring, buffer and stand-in on separate supply sources (vdd_ring, vdd_buf, vdd_div).
  Start-up kick `.ic v(op)=vdd v(on)=0` with uic (IC=inner puts it on p1/n1, IC=none removes it).
  Trap, 1 ps maximum step. Frequency from 10 op rising crossings of vdd/2 after 5 cycles of settling;
  ring and buffer power and buffer duty cycle over the same 10 cycles (all ngspice meas/let).
- run.sh: writes header.sp (models, .temp, vdd, rspread, cspread, wirescale) and .spiceinit, one deck
  and one ngspice run a point (a point whose measure fails is rerun once 2.5x longer; logs are checked
  for error/aborted/timestep too small). full = 16 bands x {0.20 0.275 0.35 0.425 0.50} V; quick = bands
  0 and 15 at 0.20/0.50 V. Both then find the bands nearest 4.1 and 4.8 GHz at 0.35 V (bisection) and
  run the split-input points (vca, vcb) = (0.30, 0.40) and (0.40, 0.30) in the 4.1 GHz band.
  `run.sh CORNER point BAND VCA VCB` runs one point.
- tuning.csv (band,vc,f_ghz) is a reformatting of the printed per-point frequencies; fmin_ghz, fmax_ghz,
  overlap_min_pct come from `build/meas/kcmeas bands --table tuning.csv` (full mode; in quick mode kcmeas
  refuses the partial table). bands_summary.sh is an interim ngspice control deck that prints Kvco per
  band at 0.35 V (central difference 0.275/0.425 V; kcmeas bands has no Kvco yet) and re-derives the band
  figures as a cross-check (prefix "bands.").
