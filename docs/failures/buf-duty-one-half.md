# kc_buf: the duty at 4.8 GHz set by one half of the ring's output, and off centre

Seen: the duty bench (benches/duty, tt/ss/ff, 20 seeds, the previous issue's kc_buf: two rvt input inverters,
a 1-fin cross-coupled pair between xa and xb, out from xa through two inverters, a dummy on xb) gave a nominal
duty of 49.31 / 49.34 / 49.00% and a sample sigma of 0.280 / 0.354 / 0.247% (development runs on the kc_buf of
commit 1e833a3, recorded in commit 8ddb8b8). Rows met with margin, but off centre, and one device at a time (+1 sigma of delvtrand, tt) the
input inverter on ip moved the duty by 0.177 points against 0.074 / 0.049 for the one on in, and the path
inverters after xa by 0.07 to 0.09 each: root sum of squares 0.326 over the buffer.

Cause: out came from xa alone. The weak pair pulls xb's switching toward xa's, but xa's own input inverter sets
xa's edges (its threshold against the ring's slow slopes, and its delay); every rise/fall asymmetry of the
single-ended path after xa (different devices set the rising and the falling edge) adds to the duty. Making
the pair stronger (2/2 fins) did not share the weight: the ip inverter kept -0.177 and the in inverter rose to
+0.112 (0.352 in all). A second pair between xc and xd with a dummy output inverter: 0.315. lvt everywhere:
0.285; slvt everywhere: 0.257 (faster stages, smaller delay-times-threshold terms; the ip inverter still 0.167).

Fix: both halves drive out, each through its own path (xa -> xc -> out and xb -> out, an output inverter of
half the former drive on each), every device slvt, no cross-coupled pair (kept, its 1-fin devices added their
own mismatch: 0.229 against 0.218), and path B's nmos at 7 fins instead of 6 to centre the nominal (50.21 ->
50.01% at tt). Result: nominal 50.01 / 49.93 / 50.05%, sample sigma 0.199 / 0.214 / 0.182% at tt / ss / ff
(commit ea9adb0; development runs recorded in commit 8ddb8b8); root sum of squares 0.219 over the buffer, the two input
inverters now alike (0.108 / 0.111 on ip, 0.095 / 0.104 on in). Input 0.435 fF at tt (+14%), power 0.0389 mW at
tt at 4.8 GHz (+7%). Figures and every attempt: benches/duty/README.md, The buffer.
