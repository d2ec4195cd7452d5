# The spur set's cold start at ss locked 0.2 mV below the ring's table and the model bench failed

**Seen (CI's run of 1f3ead5, the model bench at ss):** `kcsim --spur-set ... --spur-modes mash` stopped with
"loop: 0.279796 V is outside the ring's table (ring_f_ghz_b13)": word 16.998, one of the 64 words of the spur set
(the issue "The segmented tone-free quantizer as a second modulator mode"), was locked by the logic's band search in
band 13 at 0.279796 V, a fifth of a mV below the control window's low end (0.28 V), where the fit's ring and pump
tables end. The closed loop reads its tables on the end's straight line there (model/table.h) and locked; the
noise estimate's loop gain (model/noise.cpp, loop_gain_from_fit and pump_from_fit), which the spur set uses for
each word's |G|^2, refused any voltage outside the tables. None of the bench's other runs (16.4, 12.8, 19.2) comes
near an end, so no earlier run met it.

**Fix:** the noise estimate reads the tables as the closed loop does within 5 mV of an end (model/noise.h,
kTableMarginV: the end's slope, the end's straight line) and still fails further out, naming the table
(tests/model/test_noise.cpp, "table margin": both ends, 2 and 4 mV in, 6 mV out; the pump 3 mV in, 20 mV out).
The model bench at ss rerun by hand on CI's ss fit of that run (KC_FIT_DONE=1, KC_MODEL_JOBS=3): every row printed,
exit 0; word 16.998's cases are lines at 499.7 kHz (MASH -50.76 / -31.42 dBc, the segmented quantizer -54.56 /
-38.40 dBc, nominal / 3-sigma pump). Not changed: the band search's choice of a band whose lock voltage sits a
fraction of a mV outside the window at that word (a tie of two bands at the window's end).
