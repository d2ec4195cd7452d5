# The transistor loop started in a band from a table, not where the band search puts it

**Seen (the design review of c73553e):** benches/loop/deck.sh took the loop's band from a table written from
the oscillator bench (tt 7, ss 10, ff 4: the band whose 0.35 V point is nearest 4.1 GHz), while the logic's
band search, run in kcsim on each corner's own fit at word 16.4, picks band 7 at 0.337 V at tt, 4 at 0.362 V at
ff, and band 12 at 0.292 V at ss, 12 mV above the control window's floor, where the pump's cascodes are near
triode. The transistor loop had never run in the band a start-up would give at ss. Also, the loop ran 30
reference cycles from R3 where the specification's make loop "runs 40 reference cycles", and signoff/pending did
not say so.

**Cause:** the table was set when the loop bench was made, before the band search was in the model, and was
not tied to it after; the 30 cycles were a CPU cut for CI's budget of the time.

**Fix (benches/loop/deck.sh, deck_band; benches/loop/run.sh):** the loop bench makes its own fit and runs
kcsim's cold start on it (word 16.4, calibration off, trim 16, no DAC mismatch: the deck's DAC state) and
starts the transistor loop in the band it locks in; V0 then comes from the secant runs as before. The loop runs
40 reference cycles from R3, lock judged over the last 20, the step compared over the first 20. The bench prints
the band, kcsim's lock voltage beside the transistor run's V0, and the phase at R3.
