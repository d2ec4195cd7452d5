# The DAC's random bit weights put lines of -49 to -32 dBc into the low-spur configuration

**Seen (model on a schematic measurement, run here 2026-12-22, docs/spurs.md "The DAC's unit mismatch"):** on the
committed tt fit the low-spur configuration's spur set (sq and lin, both pump cases, short records) has its worst
line at -52.23 dBc (sq) and -49.23 dBc (lin). With each of 20 mismatch seeds' bit weights added to the fit's DAC
tables (benches/dac/bits.sh, schematic DC weights of kc_dac with the draws on kc_bias, kc_cp and kc_dac;
scripts/dac-perturb-fit.sh; benches/dac/bits_spurs.sh) every seed is above -50 dBc in both modes: sq median -36.26,
worst -31.56 dBc (seed 5), best -49.24; lin median -39.94, worst -34.38 (seed 7), best -46.60; the 3-sigma pump
case and the nominal one within 0.13 dB of each other. With each seed's source-to-sink gain ratio (sigma 3.27% at
tt, which the one trim of both arrays does not take out) added as well: sq median -36.35, worst -31.47 dBc; lin
median -36.63, worst -29.85 dBc (seed 20, ratio 0.927). Seeds 1..5 at ss and ff (weights alone): every case above
-50 dBc too, ff 1.5 to 3.4 dB above tt seed for seed (sq seed 5: -28.80 dBc).

**Cause:** the DAC's units are 40-fin rvt devices in weak inversion, where the 2.4 mV threshold sigma of a unit is
7 to 12% of its current (measured: the sigma of bit i's weight times sqrt(2^i), bits 0..3, 7.4 to 11.9% at tt,
0.73 times that at ss, 1.3 times at ff). Binary bits of 1, 2, 4 .. units then carry weight errors of 9 / 5 / 4.6%
(bits 0..2 at tt), a random INL of 0.5 to 0.7 LSB (median) and up to 1.2 LSB against the nominal devices' 0.21 LSB.
The code-to-charge error distorts the running sum E at every order, which no modulator's tone-free property covers
(docs/spurs.md "Where the guarantee stops"); with the pump off its kink it is what sets the lines.

**Fix:** not made (the task measured it; circuits/ unchanged). Routes, with their costs, in docs/spurs.md "The DAC's
unit mismatch": thermometer MSB cells with data-weighted averaging, larger units, degenerated units, and for
the sign gain matched or separately trimmed source and sink arrays. The rows
frac_spur_sq and frac_spur_lin take the DAC at its nominal devices, so their figures do not show this.
