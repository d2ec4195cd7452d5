# kc_cmp: an offset code trimmed at 25 C is a third off at 125 C

**Seen (the issue "A clock for a real clock tree", repair 6; measured here with `make cmp-drift`, schematic,
tt models, 0.7 V, inputs at 0.35 V, 3.5 mV of threshold offset on the input device Nmpa, about the 3-sigma
part of the mismatch bench):** the code that trims the offset out at 25 C (+14, 0.07 mV left) leaves 1.15 mV
at 125 C (33% of the 3.5 mV trimmed, a drift of +1.08 mV) and -0.62 mV at -40 C (a drift of -0.69 mV, -20%); the
trim's step, 0.241 mV at 25 C, is 0.313 mV at 125 C and 0.194 mV at -40 C, while the untrimmed offset stays at
3.49 to 3.50 mV. The
offset code and the bias vote that the gain calibration subtracts were set once, at start-up, and the periodic
re-trim (os_refresh) was off by default: a part that starts cold and warms up calibrates against an offset that
is no longer there. In the model (the committed fits, a 4 mV part, its offset moved by +-1.2 mV at 20 us, 400 us,
seeds 1..5) the worst calibration error over the last quarter is 0.93 / 1.59 / 1.01% at tt / ss / ff without a
re-trim, against 0.64 / 0.70 / 0.74% with no drift at all.

**Cause:** the trim acts on the preamplifier's load conductance, so a code's step referred to the input is a
resistor ratio times n kT/q: it follows absolute temperature (398/298 = 1.34 from 25 to 125 C). A threshold
offset does not. The old refresh (one offset step at the end of every dump) was off for a reason: a bang-bang
step every window moved the code, and with it the residual, by an LSB (0.19 to 0.33 mV) from window to window,
against a gain signal of about 0.1 mV a 1% at 128 periods, while the bias vote stayed the one measured at the
start-up code.

**Fix (logic/kc_gaincal.sv, logic/kc_regs.sv's OSREF_RST):** os_refresh on from reset, and what it does is now the
whole offset trim again: after every 16 tracking windows, phase OS's dump, its 128 steps from the code held, the
mean of the last 64 and the bias vote at the kept code (400 periods, 1.6 us), with the gain trim held; tracking
then resumes where it was. The code and the bias are renewed together, so no gain decision is taken against a
bias measured at another code. A trim step made independent of temperature in kc_cmp (legs switched into a
current from a temperature-stable reference) was not chosen: it would keep the code right only for a threshold
offset that itself does not move, needs a reference the chip does not have at the comparator, and costs analog
area and a new mismatch term, while the re-trim costs 1.2% of the tracking time once its windows are long (9% at
256 periods) and follows any drift of the offset, whatever its cause. With it the same runs give 0.64 / 0.70 /
0.74%, the no-drift figures ("The DAC gain calibration", section "The offset trim over temperature").
