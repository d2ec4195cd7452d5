# The offset trim's rounding biased the gain decisions at ss

**Seen (model grid while building the tracking of the issue "The calibration at every start-up", ss, +5%,
seed 12 and seed 19):** the trim sat at a code 0.8% from the balance and a 512-period window decided it the
wrong way although the halves' difference had ramped to +0.33 mV: the offset code had settled at -1 where the
fit's comparator has no offset, and at ss one LSB is 0.325 mV referred to the input.

**Cause:** the offset trim keeps the mean of its bang-bang codes rounded to a whole code. With the comparator's
noise (0.48 mV rms at ss) the codes wander a few LSB and their mean is off by up to about one LSB, against a gain
signal of about 0.08 mV a 1% at the end of a 128-period window at ss. A longer offset trim (512 periods) removed
the late runs but cost a microsecond.

**Fix (logic/kc_gaincal.sv):** after the offset trim, a vote of the comparator at the kept code with the halves
equalised, 128 periods: bias = ups - downs. The comparator's noise is far above the residual, so the vote is
linear in it, and each gain decision is taken against bias x (its evaluations / 128) instead of 0. The residual
offset drops to the bias vote's own noise, about 0.05 mV; the offset trim stays 16 + 256 periods, plus 128.
