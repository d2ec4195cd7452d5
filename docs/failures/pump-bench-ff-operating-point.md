# Pump mismatch bench: no operating point at ff (-40 C) for most draws

Bench: benches/pump/run.sh ff (kc_pfd + kc_cp + kc_bias, 2026-12-19).

Seen: "Timestep too small; initial timepoint: trouble with node iref" (the transient's operating point)
for the nominal deck under KLU and Sparse alike, and for 4 of 20 seeds under KLU (a development
run on the circuits of 3b2172c, first try). A nodeset of 0.4 V on iref ran the nominal deck but not seed 18;
.options cshunt=1e-18 ran seed 16 but not 18; gminsteps / srcsteps / noopiter did not help.

Cause: kc_bias's self-biased cascode reference at -40 C, a node fed by an ideal 10 uA with nothing
else to ground (the same trouble the model fit's DAC decks met at ff: benches/model/fit.sh).

Fix: 1 GOhm from every node to ground (.options rshunt=1e9, as the model fit's DAC decks) and the
nodeset on iref: every draw at every corner converged under KLU since. The shunt adds 0.35 nA into
the held filter half at 0.35 V, 0.0014 fC a period (0.014 ps of offset, the same on every seed).
