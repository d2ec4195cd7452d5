# The model's noise fit found no flicker corner for the DAC at ff

**What happened.** After the DAC's current sources and references went to rvt at l=100n with twice the fins (the
issue "A clock for a real clock tree", repair 2: their saturation margins), `make model CORNER=ff` stopped in
the block fit: `kcmeas noisefit` on the DAC's sinking spectrum (code 63) said the spectrum never reaches twice
its white level below the white range. The runs of the pump's repair had fitted the model at ss only.

**Cause.** The fit's .noise decks swept from 1 kHz. The larger, longer DAC devices have less flicker noise; at ff
the sinking DAC's current noise at 1 kHz was 1.43 times its white level (1.82e-11 against 1.59e-11 A/sqrt(Hz)),
so its corner lies below the sweep; the sourcing DAC's was at 1.05 kHz, just inside. The fit refuses a corner it
cannot see (it does not extrapolate), so the bench failed, as it should.

**Fix.** The pump's and the DAC's .noise decks in benches/model/fit.sh sweep from 10 Hz (dec 10 10 1e10). A corner
found above 1 kHz is unchanged by the longer sweep (the fit walks down from the white range to the first
frequency at twice the white level).
