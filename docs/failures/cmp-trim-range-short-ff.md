# kc_cmp: the offset trim's range fell short of 3 sigma at ff with the inputs at 0.50 V

Seen: comparator mismatch bench (30 draws of the convention's delvtrand, trim 0) at the window's ends,
after the same bench had passed at 0.35 V at every corner. At ff (-40 C) with the inputs at 0.50 V the
offset's |mean| + 3 sigma was 5.04 mV (sigma 1.64 mV, against 1.11 mV at 0.35 V), while the trim reached
only +-4.24 mV (step 0.137 mV).

Cause: two effects meet at that corner. The preamp's gain falls to 3.2 at 0.50 V (its tail has about 55 mV
left), so the latch's offset counts for more; and the trim step, a fraction of n*kT/q, is smallest at
-40 C. (At ss, 0.20 V, the other end: 4.49 mV against a range of 8 mV, no problem.)

Fix: the trim legs' resistors a quarter smaller (945 kOhm for the LSB leg instead of 1.26 MOhm): step
0.188 / 0.177 mV at ff (0.35 / 0.50 V), range 5.79 / 5.50 mV, now above 5.04 mV. The untrimmed offsets do
not change (at code 0 no leg conducts: the tt draws came out the same to 0.1 uV). The price: the step is
0.24 mV at tt and 0.33 mV at ss, above the 0.1-0.2 mV first aimed at; what is left after trimming is at
most half a step, 0.16 mV at ss. A trim step that does not follow temperature (a current from a
constant-voltage reference, say) would keep the step and the range both in place; not done here.
