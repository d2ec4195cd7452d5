# With ls the model's gain ratio g, from the tables at the lock voltage, missed the run's own by 1 to 2.5%

**Seen (kcsim, model; run here 2026-12-22 on branch lsmodel27 with the logic of main 3e5e548 and the comparator at
ref's rise, the committed fits tests/cases/model/fit_{tt,ss,ff}.txt, cold starts at 12.8, 16.4 and 19.2, the
segmented quantizer with --lowspur on, 5% DAC mismatch, calibration on, 40 us):** at ff the calibration settled at
trim 10 to 11 while trim_best was 12, cal_error_pct 1.5% and lock_time_us 1e9 at 12.8 (no 2% in the run's last
part), 39.6 us at 16.4, 23.3 us at 19.2. The run's own per-period charges (kcsim --series, 12.8, ff, the second
half) said otherwise: the slope of q_dac on E over the slope of q_pump on E was 0.997, so the DAC cancelled the
pump's charge for E within 0.3%; the tables' g said 0.976.

**Cause:** g took the pump's charge for E as I_up(vc) E Tvco. With ls the up pulse is about pe0 long (0.4 to 1.3 ns)
and runs before the divider's edge: it speeds the ring up while it runs, so the edge comes earlier the larger E is
(the run's d(pe)/dE was 305.4 ps against Tvco 312.5 ps: 0.977), and it lifts its half by tens of mV while it runs
(I_up falls with the voltage: with cp_iup_ua flat in a copy of the fit the gap nearly went). In the plain loop the
phase error straddles zero and the effect is of second order in E. The calibration weighs the charges themselves,
so it was right and the figure was wrong. (Also found here: with ls a period's recorded charges ran from fall to
fall, which split the held dn and DAC pulses, up to 3.1 ns after the rise, across two records: now from rise to
rise with ls, model/loop.cpp close_period_charges.)

**Fix:** with ls the truth is the run's own (model/loop.cpp, where g is made): over the locked periods of the last
quarter, g_run = -(slope of q_dac on E) / (slope of q_pump on E), and every period's g (and trim_best's table) is the
tables' times g_run over their mean there. tests/model/test_model.cpp "lowspur g" computes the ratio again from the
series. After it, the 18 cold starts above: cal_error_pct 0.71 to 0.84%, lock_time_us 4.96 to 7.20; the start-up
grid at 16.4 (100 cold starts each): lock_time_us worst 7.20 / 9.38 / 19.17 at tt / ss / ff (ff: 3 of 100 runs
with a tracking excursion to trim 16 near 18 us, where trim 15 is +1.0% and 16 +2.4%; the plain quantizer's grid at
ff 5.54), cal_error_pct worst 1.19 / 1.12 / 1.51.
