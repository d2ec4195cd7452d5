# Noise estimates of kiloclock-fracn

Every figure here is an **estimate**: ngspice has no periodic noise analysis and its devices are silent in
transient, so no noise figure of this project comes from a noisy simulation. The project's noise conventions
(the specification's mismatch and noise notes, "Noise: what ngspice can and cannot give") say how each
estimate is made; this page gives the method of each in full, its assumptions and its figures with the run
that made them. Schematic, pre-layout, the corners of the design conventions (Corners).

## The ring's phase noise (benches/model/ring_noise.sh)

`make ring-noise CORNER=tt` (by hand, in build/model/ring_noise/CORNER), or `benches/model/ring_noise.sh DIR`
from the model's fit bench (its run folder, the header and leaf netlist it uses). It prints the fit-file keys
ring_pn_dbc_hz_1mhz, ring_flicker_corner_hz, ring_f_noise_ghz, ring_isf_rms and ring_isf_dc; the details go to
figures.txt of its folder. The ring carries the oscillator bench's real loads (kc_buf with 10 fF, kc_div's
input stage, the wire loads on op/on: the oscillator bench's README, The loads), runs free at a fixed band and control voltage
(vca = vcb, ideal DC: the control path's noise is the pump's and the filter's, which the model adds), the lock
point near 4.1 GHz: band 8 at tt, 11 at ss, 6 at ff, 0.35 V (the 20 nm ring of issue 26; the 56 nm ring of the
issue "Analog margins" had 7, 10 and 4).

### Method: Hajimiri and Lee's linear time-variant model

A charge q injected into a node at phase phi of the cycle shifts the oscillator's phase for good by
dphi = Gamma(phi) q / qmax, Gamma the impulse sensitivity function (ISF), qmax = C_node V_swing. A noise
current of density i_n^2/df injected at that node gives, for the 1/f^2 part,

    L(df) = 10 log10( Gamma_rms^2 (i_n^2/df) / (2 qmax^2 (2 pi df)^2) )

and a flicker current (density K/f) gives a 1/f^3 part through the ISF's mean Gamma_dc; for a single
stationary source the corner is f_1/f (Gamma_dc / Gamma_rms)^2. The denominator 2 qmax^2 is the form the issue
states; Hajimiri and Lee's papers also appear with 4 qmax^2 (3 dB lower); we keep the larger figure.

In a ring the device noise is cyclostationary (a device conducts only for part of the cycle) and each device
sits between two nodes, so the bench works device by device:

1. **Bias points.** A free-running transient (7 ns, trap, 1 ps maximum step: about 240 points a cycle);
   after 16 periods, one cycle of every ring node (p1..p3, op, n1..n3, on and the stages' common nmos source
   rail vsr) is sampled at 16 phases, phase 0 at p1's rising crossing of vdd/2 (`kcmeas cycle`). The same
   run gives the period, p1's swing and the ring's supply power over 8 periods (`kcmeas charge`).
2. **Device noise at each bias point.** The ring is frozen: every ring node is forced by a voltage source to
   its value at that phase (so each device has exactly the terminal voltages of the transient, a
   quasi-static bias); `.options rshunt=1e10` gives the band switches' open foot nodes a DC path. `.noise` (the
   default sparse solver: KLU breaks .noise) at 1 kHz and 1 GHz, output the current into p1's forcing source
   (a current-controlled voltage source of 1 Ohm), then into vsr's, with ngspice's per-device contributions.
   Every node being held, each device's drain noise current flows into the sources of its own drain and
   source nodes only. White density = the 1 GHz value; flicker coefficient K = (S(1 kHz) - S(1 GHz)) x 1 kHz
   (the density is K/f: BSIM-CMG's flicker with the kit's default exponent 1, checked on one device: the
   density fell exactly tenfold a decade). An `.ac` at 1 GHz of p1's source with the other nodes held gives
   the node's capacitance C(phi); qmax = mean C x p1's swing.
   Devices counted: those with a drain or source on p1 (the main inverter's nmos and pmos, the latch's nmos
   and pmos), and the footers between vsr and ground or a band segment's node f<k> (Nfx, Nfa, Nfb and each
   segment's Nfx<k>, Nfa<k>, Nfb<k>), all taken from kc_ring's own lines in the netlist. A segment's node
   f<k> counts as a rail (no ISF): it reaches vss through the segment's switch (on: a few hundred Ohm), and
   an off segment carries no current. The frozen deck holds it at its transient value too. Each footer is
   a 2-high stack of 20 nm gates (issue 26): both devices of a stack are counted, each between vsr and a
   rail (the stack's own node vsr_<name> is not held, and .noise gives each device's noise as it reaches
   vsr's forcing source through the stack, so vsr's ISF weighs it).
3. **ISF from charge kicks, in one transient.** 30 kicks: 20 triangular current pulses of 2 ps into p1, at
   phases (j + 0.5)/20 of the cycle, 3 periods apart, then 10 into vsr; each of 1% of qmax (0.05 to 0.14 fC).
   The same deck with the pulses at zero current is the unkicked run (the same breakpoints, so the same step
   control around each pulse); both run side by side. `kcmeas isf` pairs the two runs' rising edges of p1 by
   index; d_k = t_unkicked(k) - t_kicked(k) (positive: the kicked ring is ahead). A kick's lasting shift dt is
   the change of d from the last edge before it to the last edge before the next kick (the shift has settled
   within one period: over the following edges d moved by 0.004 to 0.008 ps at most, against shifts of up to
   0.2 ps on p1 and 0.1 ps on vsr); its phase is taken from the kicked run's own last edge before it;
   Gamma = 2 pi dt / T x qmax / q. Gamma_rms and Gamma_dc by the trapezoid rule over the sorted phases.
4. **Combination** (`kcmeas ringpn`). Each device's noise current flows between its drain and source nodes,
   so its effective ISF is Gamma_d(phi) - Gamma_s(phi) (a rail has none; the ISF is interpolated linearly in
   phase). White: A = sum over devices of mult x mean over the cycle of Gamma_eff^2 x white(phi). Flicker moves
   slowly against the cycle, so its effective ISF is the cycle average of Gamma_eff x sqrt(K(phi)):
   B = sum of mult x (mean of Gamma_eff sqrt(K))^2. Then ring_pn_dbc_hz_1mhz = 10 log10(A / (2 qmax^2
   (2 pi 1 MHz)^2)), and ring_flicker_corner_hz = B / A, where the 1/f^3 part B/f / (2 qmax^2 (2 pi f)^2) meets
   the 1/f^2 part. qmax cancels from L (Gamma / qmax = 2 pi dt / (T q)); it sets only the tags ring_isf_rms,
   ring_isf_dc (p1's, normalised to p1's qmax; vsr's ISF is normalised to the same qmax).

### Assumptions (what is estimated, what is left out)

- **Symmetry, mult = 8.** The eight stage nodes act alike: n_k is p_k half a period later (the pseudo-
  differential ring is symmetric) and the four stages are equal, so each node's four devices give p1's
  devices' contribution; vsr's ISF then repeats every eighth of a period and each stage's nmos sees it at its
  own phase. Not exact: op and on carry the buffer's and divider's inputs (13 fins and wire more than an inner
  node), so their ISF per charge is a little smaller; taking p1 for all eight is slightly pessimistic. In
  the ring of the issue "Analog margins" stage 4's pmos (on op and on) is rvt, the other stages' lvt: p1's
  devices stand for stage 4's too, which is not checked on its own.
- **Left out:** the band capacitors' devices (gate on a ring node, drain and source both on the bit's plate:
  their channel noise flows from the plate to the plate), the plate drivers (their noise reaches the eight
  ring nodes alike through the shared plate, and the eight nodes' ISFs, spread over the cycle, cancel it to
  first order), the footer segments' switches (in triode, in series with their footers), the gate noise of the buffer's and divider's
  inputs, the supply (ideal) and the control inputs (ideal DC; the pump's and filter's noise go into the model
  separately), and any correlation between different devices (none: each device's noise is its own).
- **Linearity.** 1% of qmax per kick. Checked at tt (band 11, 0.35 V) with 2%: L(1 MHz) -86.456 against
  -86.462 dBc/Hz, Gamma_rms 0.2986 against 0.2982, Gamma_dc -0.1292 against -0.1288, corner 177 against
  176 kHz (`RN_QFRAC=0.02 bash benches/model/ring_noise.sh DIR 11 0.35`, a run folder of its own).
- **Numerical floor.** The two runs' edge times agree to about 0.003 ps where nothing changed, 1 to 3% of a
  kick's shift on p1: the ISF's small values near its zero crossings carry about 0.01 of error. With a 2 ps
  maximum step instead of 1 ps (tt, `RN_TMAX_PS=2`) the floor grew to 0.016 ps and L moved by +0.15 dB
  (Gamma_rms +1.6%); the 1 ps figures are converged to well under that.

### Figures

The 20 nm ring of issue 26 (circuits/kc_ring.sp: 122 transistors, every one at l=20n; single-gate stages, band
capacitors of MOS capacitance and footer current, each footer a 2-high stack), from the model fit's runs of the
noise bench (`KC_FIT_JOBS=2 KC_MODEL_JOBS=2 signoff sim signoff/kiloclock.toml model --corner C`, its run
folder's ring_noise/figures.txt, on the device lines of commit dfb0408, 2026-12-22 00:40 to 00:54 UTC; the
fit's settings: kicks 2 periods apart, a 2 ps maximum step, 5 kicks into vsr, benches/model/README.md,
Choices); schematic, model inputs:

| corner (band, 0.35 V) | f (GHz) | ring power (uW) | qmax (fC) | Gamma_rms / Gamma_dc (p1) | Gamma (vsr) | L(1 MHz), 1/f^2 (dBc/Hz) | 1/f^3 corner (kHz) | FoM (dB) |
|---|---|---|---|---|---|---|---|---|
| tt, 25 C (8) | 4.152 | 1209 | 43.0 | 0.325 / -0.193 | -0.324 | -93.7 | 432 | 165.2 |
| ss, 125 C (11) | 4.099 | 901 | 33.4 | 0.290 / -0.134 | -0.247 | -91.7 | 216 | 164.4 |
| ff, -40 C (6) | 4.222 | 1679 | 55.9 | 0.347 / -0.225 | -0.367 | -95.5 | 818 | 165.8 |

CPU of the noise bench inside the fit: 62.7, 54.8 and 53.0 s (tt, ss, ff; the fit's ring_noise.cpu, user +
system). The 56 nm ring before (107 transistors, 79 of them at l=56n; the same bench in the fits of
2026-12-19): -93.9 / -92.3 / -95.9 dBc/Hz at 1222 / 883 / 1687 uW, corners 261 / 85 / 664 kHz, FoM 165.5 /
165.0 / 165.6 dB: the 20 nm ring is within 0.6 dB at 1 MHz for the same power, and its flicker corner is 1.2
to 2.5 times higher (the stages' 20 nm devices: their share of the 1/f^3 part rose).

The shares of the 1/f^2 noise: the stage nodes' devices 68% (tt), 78% (ss), 63% (ff), the footers through vsr
the rest. The footers give 73% (tt) and 86% (ff) of the 1/f^3 part, the fixed rvt footers (Nfx and the
segments' Nfx<k>, both devices of each stack) 66 and 83% of it (from noise.csv and isf.csv of the runs: each
device's (mean of Gamma_eff sqrt(K))^2 against the total; the ss run's folder was overwritten by the next
corner's run before this was read, so ss's split is not given). The corner, 216 to 818 kHz, lies inside the
loop's 5 MHz bandwidth, where the loop suppresses the ring's noise; a 3-high fixed footer would lower it (not
tried).

Through the loop (the model, `kcsim --fit FIT --fcw 16.4 --dac-mismatch 0.05 --cal on --time-us 40 --noise`,
as benches/model/run.sh runs it; its on.txt, the same runs), integrated 10 kHz to 125 MHz:

| corner | jitter_ring_ps | jitter_modulator_off_ps | jitter_pump_ps | jitter_ps (cancellation on) | jitter_off_ps | cancel_gain_db |
|---|---|---|---|---|---|---|
| tt | 0.727 | 5.402 | 0.681 | 1.386 | 5.529 | 12.02 |
| ss | 0.993 | 4.018 | 0.690 | 1.514 | 4.241 | 8.95 |
| ff | 0.628 | 5.280 | 0.613 | 1.259 | 5.382 | 12.62 |

The ring's jitter is at most 0.99 ps (ss; 0.87 on the 56 nm ring), and the jitter row (at most 16 ps at ss)
holds by a factor of ten; the cancellation row (at least 6 dB) holds at every corner with 2.9 dB or more to
spare (ss 8.95 dB; 10.17 in CI's run of 698140d on the 56 nm ring: the ring's larger share at ss).

### Sanity checks

- **Figure of merit.** FoM = -L(df) + 20 log10(f0/df) - 10 log10(P / 1 mW), with L the 1/f^2 part at 1 MHz
  and P the ring's supply power alone: the table's last column, 164.4 to 165.8 dB (the 56 nm ring's 165.0
  to 165.6). The design review guessed
  about 158 dB at 125 C (from a rough jitter estimate); the estimate here is about 6 dB better. Abidi's
  bound for rings of inverters ("Phase noise and jitter in CMOS ring oscillators", IEEE JSSC 2006),
  L >= 7.33 (kT / P) (f0 / df)^2, is a FoM of 165.2 dB at 25 C (164.0 at 125 C, 166.3 at -40 C): this
  ring sits at that bound (tt +0.0, ss +0.4, ff -0.5 dB), so the estimate is, if anything, optimistic (the parts left out above would raise the noise), not pessimistic.
- **Closed form.** Hajimiri, Limotyrakis and Lee's estimate for a ring whose edges are set by the devices'
  thermal noise ("Jitter and phase noise in ring oscillators", IEEE JSSC 1999),
  L = (8 / (3 eta)) (kT / P) (Vdd / Vchar) (f0 / df)^2 with eta = 0.75 and Vdd / Vchar about 1.5 (gamma
  2/3, about 0.3 V of overdrive), gives -95.0 dBc/Hz at tt, -92.6 at ss and -97.4 at ff for this ring's
  power and frequency: the ISF estimate is 1.4, 1.0 and 1.9 dB noisier (the 56 nm ring: 1.1, 0.3 and 2.0 dB).

## The ISF route against injected noise (benches/model/ring_noise_check.sh)

`make ring-noise-check` (by hand, not CI; `CORNER=tt`, the default; about 59 CPU-minutes, one ngspice deck at a time
unless RNC_JOBS says more) checks the method above with a known answer: white current noise of a known density
is injected into the ring in transient, and the accumulated jitter of p1's edges is set against what the ISF
predicts for that density. Schematic, pre-layout, tt (0.7 V, 25 C), band 8 at 0.35 V (band 7 on the 56 nm ring), the deck of the noise bench
itself (ring, kc_buf with its load, kc_div's input stage, the wire loads: the bench's common.inc, used as it is).

### Method

1. **The bench's own ISF.** benches/model/ring_noise.sh runs first, in the check's folder, with its default settings
   (20 kicks into p1, 10 into vsr, 1 ps maximum step): its isf.csv, qmax and period are what the prediction uses.
2. **The noise.** A current of one-sided density S = 8e-20 and 7.2e-19 A^2/Hz, injected three ways: into p1 (a
   stage node), into vsr (the stages' nmos source rail), and from vsr into p1 (a source between the two nodes,
   whose effective ISF is Gamma_p1 - Gamma_vsr, as ringpn takes each device's). These densities are about 1200
   and 11000 times the ring's own effective white noise (white_a2_hz_eff, 6.8e-23 A^2/Hz summed over its
   devices), so that the injected walk stands far above the numerical floor of two transients (about 0.003 ps,
   this page's "Numerical floor" above). ngspice's trnoise cannot be seeded on this machine (its record changes from
   run to run whatever `.option seed`, `set rndseed` or `setseed` say: the failure note "The ring noise check:
   trnoise cannot be seeded, trrandom cuts the time step"), so the noise is a seeded PWL current (kcmeas noisepwl,
   std::mt19937_64): independent normal samples every 4 ps joined linearly, trnoise's own shape, with sigma^2 =
   S / (2 x 4 ps); its density is S sinc^4(f x 4 ps), and the prediction weighs each harmonic n of the ISF by
   sinc^4(n x 4 ps / T) (0.2% on the predicted variance here). The current is read back through a 0 V source in
   series and its density measured (kcmeas noisedens, windows of one period). Seeds 1
   and 2 in every case (the same two records of noise in each, so the cases' sampling errors go together); the
   clean run carries the same PWL at zero current (the same breakpoints, so the same step control).
3. **Runs.** 16 + 200 + 3 periods of the free-running ring a run, trap, 1 ps maximum step (1.7 steps a picosecond
   with the PWL's breakpoints), 13 runs.
4. **Measured.** x_k = t_noisy(k) - t_clean(k) for p1's rising edges from edge 16 on (kcmeas accjit); the structure
   function D(n) = mean of (x_(k+n) - x_k)^2 over both runs and every start; c = the slope of its least-squares line
   D(n) = c n + b over n = 1..16 (b: what does not accumulate: the noise at an edge's own crossing moves it and is
   then forgotten); the accumulated jitter over 100 cycles is sqrt(100 c). The line is fitted over short lags
   because two records of 200 cycles hold only a few independent stretches of 100: in a simulation of a pure random
   walk with such records the slope of lags 1..100 spread by 72% (one sigma), that of lags 1..16 by 25%.
5. **Predicted (the formula).** A phase dphi/dt = Gamma_eff(w0 t) i(t) / qmax with i white of two-sided density S/2
   walks by (S/2) g2 T / qmax^2 a cycle, g2 the mean square of Gamma_eff over the cycle: a timing variance of
   c_pred = S g2 T^3 / (8 pi^2 qmax^2) a cycle (kcmeas isfjit), the same model that gives the bench's
   L(f) = g2 S / (2 qmax^2 (2 pi f)^2); jitter sqrt(100 c_pred).
6. **Predicted for the runs' own noise.** The sampling spread of step 4 is that of the noise records themselves,
   not of the ring, so the ISF is also applied to each run's recorded current: yp_k = -(T / (2 pi qmax)) x the
   integral of Gamma_eff(phi(t)) i(t) dt up to edge k (phi from the run's own edges, the ISF resolved to 1/1024 of
   a cycle), through the same estimator (jitter_isfrun), and the measured increments over 16 cycles against the
   predicted ones (their correlation). Measured over jitter_isfrun (ratio_run_db) is the check of the ring against
   its ISF free of that spread; jitter_isfrun over the formula is the spread alone.

### Figures

The 20 nm ring of issue 26: `RNC_JOBS=2 make ring-noise-check CORNER=tt` (benches/model/ring_noise_check.sh as
committed in dfb0408, the ring's device lines of that commit), 2026-12-22 00:56-01:24 UTC, 27.4 minutes wall, CPU
47.4 + 0.1 minutes (user + system, the whole check with its ISF run), two decks at a time beside one loop bench.
Figures in ps: the accumulated jitter over 100 cycles; nominal density S, and S as read back from the injected
current (windows of one period, both seeds); "formula" is sqrt(100 c_pred) (kcmeas isfjit), "ISF on the runs'
noise" the same estimator on the ISF's prediction for the very currents injected (kcmeas accjit --current); corr:
measured against predicted increments over 16 cycles.

| injected | S (A^2/Hz) | S read back | measured | formula | ratio (dB) | ISF on the runs' noise | ratio_run (dB) | corr |
|---|---|---|---|---|---|---|---|---|
| into p1 | 8e-20 | 8.89e-20 | 9.39 | 8.89 | +0.47 | 9.39 | +0.00 | 0.985 |
| into vsr | 8e-20 | 8.89e-20 | 11.69 | 8.90 | +2.38 | 11.79 | -0.07 | 0.997 |
| vsr to p1 | 8e-20 | 8.89e-20 | 7.95 | 7.91 | +0.04 | 7.87 | +0.08 | 0.990 |
| into p1 | 7.2e-19 | 8.00e-19 | 27.27 | 26.66 | +0.19 | 27.72 | -0.14 | 0.972 |
| into vsr | 7.2e-19 | 8.00e-19 | 34.32 | 26.69 | +2.19 | 35.15 | -0.21 | 0.993 |
| vsr to p1 | 7.2e-19 | 8.00e-19 | 27.66 | 23.74 | +1.33 | 26.17 | +0.48 | 0.976 |

The effective ISFs (the bench's, 4096 phases, the PWL's sinc^4 weighing): rms 0.321 (p1), 0.322 (vsr) and 0.286
(p1 - vsr), qmax 43.01 fC, period 240.77 ps (4.153 GHz).

What it shows:
- **The ring answers its ISF.** Against the ISF applied to the very noise injected, the measured walk agrees within
  0.5 dB in all six cases (within 0.21 dB in five), at both densities (nine times apart: the response is linear in
  the density), and the increments follow the prediction with a correlation of 0.97 to 0.997. The case furthest
  off is again the source between vsr and p1 at the higher density, +0.48 dB (+1.43 dB on the 56 nm ring).
- **The formula against the measured jitter: +0.0 to +2.4 dB, the noise records' spread, not the ring's**: the ISF
  applied to the runs' own noise differs from the formula by nearly the same amounts (into vsr +2.4 / +2.4 dB at the
  two densities), because both densities use the same two records, scaled; with two runs of 200 periods the
  estimator's own spread is about 1 dB (25% one sigma on c, simulated on a pure random walk with such records).
- The 56 nm ring's run of this check (2026-12-21, band 7, the runs before issue 26): ratio_run within 0.3 dB in
  five cases of six and +1.43 dB in the sixth; ratio against the formula +2.4 to -1.7 dB.
- So the ISF route of the noise bench (ring_pn_dbc_hz_1mhz, and the model's ring noise from it) is confirmed at tt
  on the 20 nm ring to within 0.5 dB for white noise into a stage node and into the rail; ss and ff were not run.

### The ring's figure of merit and the kit's channel noise

The check's own run of the noise bench (tt, band 8, 0.35 V, the bench's default settings, the 20 nm ring): L(1 MHz)
= -93.55 dBc/Hz (the 1/f^2 part) at 4.1533 GHz for 1209 uW of ring power: FoM = -L + 20 log10(f0 / 1 MHz) - 10
log10(P / 1 mW) = 165.1 dB (the fit's settings gave 165.2 dB, above; the 56 nm ring 165.3 dB in its check). Abidi's
bound for rings of inverters ("Phase noise and jitter in CMOS ring oscillators", IEEE JSSC 2006, the section on the
figure of merit), L >= 7.33 (kT / P) (f0 / df)^2, is -10 log10(7.33 kT / 1 mW) = 165.2 dB at 25 C: the ring sits at
it. That bound takes the long-channel channel noise, gamma = 2/3. The kit's own, measured here (`bash
benches/model/gamma.sh tt`, schematic, tt 0.7 V 25 C, |Vds| = 0.7 V, S_id at 1 GHz from .noise over 4 k T gm, gm
from 1 mV of |Vgs|; a few CPU-seconds):

| device | |Vgs| 0.35 V | 0.45 V | 0.55 V | 0.60 V | 0.65 V | 0.70 V |
|---|---|---|---|---|---|---|
| nmos_rvt l = 56n, 160 fins (the 56 nm ring's nmos) | 0.47 | 0.59 | 0.75 | 0.86 | 1.01 | 1.22 |
| pmos_lvt l = 56n, 160 fins (the 56 nm ring's pmos) | 0.57 | 0.61 | 0.73 | 0.83 | 0.97 | 1.18 |
| nmos_lvt l = 56n, 160 fins | 0.56 | 0.72 | 0.95 | 1.12 | 1.35 | 1.68 |
| nmos_rvt l = 20n, 8 fins | 0.53 | 0.77 | 1.04 | 1.19 | 1.36 | 1.56 |

(The 20 nm ring of issue 26 has nmos_rvt stage devices of the last row's kind, 0.53 to 1.56; gamma.sh was not
rerun for its 20 nm pmos.) So the BSIM-CMG cards of this kit give the ring's devices a gamma of about 0.5 to 1.6 in saturation, near the
long-channel 2/3 at the biases where a ring's edges draw most of their current's noise; the review's remark that
published FinFET figures run from 1 to 2 is not checked here (no measured silicon is on this machine). If the
real devices are noisier than the cards, the ring's phase noise rises by that ratio: hence the margin below.

### The margin for excess channel noise (the model)

benches/model/run.sh prints with its rows the jitter and the cancellation with the ring's phase noise raised by 3
dB (gamma twice the cards') in the same noise runs, every other source as it is (model/noise.h ring_scaled; kcsim
--ring-noise-db 3 gives the same figures from a whole run, tests/model), and the rise of the ring's noise at which
the cancellation falls to the row's 6 dB (ring_noise_margin_6db_db, in closed form from the budget's variances):

| corner | jitter_ps / cancel_gain_db (as estimated) | jitter_ring3db_ps / cancel_ring3db_db (the ring +3 dB) | ring_noise_margin_6db_db | the run (model, on its own fit) |
|---|---|---|---|---|
| tt | 1.386 ps / 12.02 dB | 1.565 ps / 11.04 dB | +11.91 dB | `KC_FIT_JOBS=2 KC_MODEL_JOBS=2 signoff sim signoff/kiloclock.toml model --corner tt` on the device lines of dfb0408, 2026-12-22 00:45-00:50 UTC, CPU 309.0 + 2.9 s (the whole bench) |
| ss | 1.514 ps / 8.95 dB | 1.809 ps / 7.63 dB | +6.04 dB | the same at ss, 00:40-00:44, CPU 325.8 + 3.8 s |
| ff | 1.259 ps / 12.62 dB | 1.406 ps / 11.72 dB | +13.06 dB | the same at ff, 00:50-00:54, CPU 366.8 + 3.7 s |

At ss, the specification's corner for the jitter row, a ring 3 dB noisier than the cards say still gives 1.81 ps
against the 16 ps row and 7.6 dB of cancellation against the 6 dB row; the cancellation falls under 6 dB only
past a ring 6.0 dB noisier (gamma about 4 times the cards'). The 56 nm ring gave 1.74 ps, 9.2 dB and +8.8 dB
there (the runs of 2026-12-21 that this table held before issue 26). These are model figures on the fits named, every noise figure an estimate from .noise and the ISF
(this page's first part).
