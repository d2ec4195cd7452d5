# cal_fail rose from a sign alone, and late

**Seen (the design review):** with +28% DAC gain mismatch the balance lies past trim 0 by less than a step, the
residual 0.93% is inside the specification's 2%, yet cal_fail = 1; and cal_fail rose only after four tracking
windows (45 to 54 us after pll_en), after cal_done at 12.3 us, so a status read at 20 us said "done, not failed"
for a DAC that could not be calibrated.

**Cause:** cal_fail counted windows whose decision asked beyond an end code: a sign, which cannot tell a residual
of 0.5% from one of 10%; and the windows were tracking's, 2048 periods each.

**Fix (logic/kc_gaincal.sv, kc_requant.sv):** at an end code a decisive decision beyond it starts reach tests,
512-period windows with no move. At trim 0 (the DAC too strong) the requantizer drops the DAC's pulse on one
divider edge in 53 (a counter modulo a prime, so that the dropped edges step through every phase of the
modulator's pattern; a random pick spread the threshold by about 30%), so the test asks whether the residual
exceeds 1.89%. Two failed tests in a row raise cal_fail: at +31.1% mismatch (residual 3.4%) by 12.5 us, at
+27.6% (0.6%) never (logic bench cases reach-hi-out, reach-hi-in). At trim 31 (the DAC too weak) there is no
stronger code to measure with, so a test that still asks up fails whatever the residual: at -18.1% (0.6%)
cal_fail rises although the row is met. That is kept as a listed miss of the logic bench (reach-lo-in) and in
signoff/pending (cal-fail-weak-end); a stronger DAC code or a datapath scale in the requantizer would give the
weak end its ruler.
