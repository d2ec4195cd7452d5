# kc_pfd: its own mismatch the larger part of the static phase offset's sigma

Block: circuits/kc_pfd.sp (redesign for the row spe_pump, 2026-12-19).

Seen: with the redesigned pump and the 50 ps reset, the pump mismatch bench at tt (benches/pump/run.sh,
20 seeds) gave sigma 2.58 ps with draws on every transistor (development runs recorded in commit 4a28941, not kept) and 2.54 ps with
draws on kc_pfd alone (KC_PUMP_MM="kc_pfd=xpfd"): the PFD, not the pump.

Cause: 1- to 3-fin devices (sigma 8.7 to 15 mV by the project's Pelgrom convention) on every edge that
sets a pulse width. One device at a time at +1 sigma (development runs, not kept): the q inverters (Nu5p,
Nu5n, Nd5p, Nd5n) 0.6-0.7 ps, Nu3p / Nd3p and the dn driver's first stage (Nda1p / Nda1n) 0.4-0.65 ps,
the input buffers and keepers about 0.3 ps each; 2.0 ps added in quadrature.

Fix: three times the fins on every device but the last driver stages and their cross-coupled keepers
(the pump's switch loads stay the same). kc_pfd alone then gave 1.28 ps (a development run, not kept); the
faster flip-flops shortened the reset to 38 ps and moved the nominal offset to -8.7 ps, so two l=20n
inverters went back into the reset (47 ps) and the dn driver was re-skewed (11 / 6 fins: -1.4 ps).
Power 2.9 -> 4.4 uW at tt.
