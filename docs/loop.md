# The loop's design numbers

Schematic figures from the block benches, pre-layout, noiseless ngspice transients; the run that gave each
is named. The loop was sized from these measured figures, not from hand estimates.

## Measured block figures at the typical corner (tt, 0.70 V, 25 C)

| quantity | value | run |
|---|---|---|
| reference | 250 MHz | the specification |
| divide value | N = 16 + 26214/65536 = 16.39999 (4.0999985 GHz) | the specification's fractional word 16.4, 16-bit fraction |
| ring band for 4.1 GHz | band 7, locking at 0.337 V (the logic's band search on the fit) | model bench, make wire2x at 1x (build/wire2x/run/x1/tt/model) |
| ring gain Kvco, both inputs together | 9.10 GHz/V at band 7, 0.337 V (4.55 GHz/V per half input) | the same run (the fit's ring table) |
| ring gain across the bands at 0.35 V | 3.24 (band 0) to 11.90 GHz/V (band 15) | `make osc-full CORNER=tt` (benches/osc/README.md) |
| pump current Icp | 99.9 uA at the lock point; up/down match +0.63 / -0.07 / -0.80% at 0.28 / 0.35 / 0.42 V | model fit (cp table); `make pump CORNER=tt` (benches/pfdcp, dc deck) |
| pump charge gain | 0.0987 fC/ps (ideal Icp x 1 ps = 0.100) | `make pump-mc CORNER=tt` (benches/pump, nominal run), make wire2x at 1x |
| pump + PFD static phase offset | -1.55 ps without mismatch; 6.12 ps at 3 sigma (20 seeds, the mean's size + 3 sigma) | the same run |
| PFD reset overlap | 47 ps (91 ps before the issue "Analog margins"), no dead zone | the same run (q_centre_ratio 1.005) |
| DAC LSB charge, a pulse of 2 VCO periods (488 ps) | 0.388 fC (ideal 0.387); source and sink within 0.32% of each other over 0.28 to 0.42 V | `make dac-window CORNER=tt` (circuits/kc_dac.sp's header) |
| DAC full scale (code 63) | 63 LSB, Icp / 2 by design (the pump-to-DAC ratio g = 1.022 statically) | `make dac-mismatch CORNER=tt` (docs/calibration.md) |
| DAC trim | 0.780 (t = 0) to 1.204 (t = 31) of t = 16, 1.37% a step (5 bits, monotonic) | `make dac-mismatch CORNER=tt` |
| divider | every N of 11..21 exact at 4.1 GHz; up to 10 GHz at N = 11 and 21 | `make div CORNER=tt` (benches/div, run by hand) |

## The loop filter

A type-II, third-order charge-pump loop. Open-loop gain, with the split filter seen as one filter
(the ring follows the mean of its two halves):

    L(s) = Icp * Kvco * Z(s) / (N * s),   Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R Cs)),   Cs = C1 C2 / (C1 + C2)

With C2 << C1 the unity-gain frequency is fc = Icp R Kvco / (2 pi N) (Kvco in Hz/V, fc in Hz). Chosen: fc = 5 MHz
(a fiftieth of the reference), the zero a quarter of it, the pole four times it:

    R  = 2 pi fc N / (Icp Kvco) = (2 pi 5e6)(16.4) / (100e-6 * 6.9e9)  = 750 Ohm   (each half: 1.5 kOhm)
    C1 = 1 / (2 pi (fc / 4) R)                                                  = 170 pF   (each half: 85 pF)
    C2 = C1 / 16                                                                = 10.6 pF  (each half: 5.3 pF)

which gives

| | value |
|---|---|
| unity-gain frequency fc | 5.0 MHz |
| zero fz = 1 / (2 pi R C1) | 1.25 MHz |
| pole fp = 1 / (2 pi R Cs) | 21.3 MHz |
| phase margin atan(fc/fz) - atan(fc/fp) | 63 degrees; about 59 with the PFD's sampling delay (half a reference period at fc: 3.6 degrees) |

The split halves (circuits/kc_lf.sp): each takes the whole pump and DAC current in its reference period,
so each has twice the resistance and half the capacitance: Rz = 1.5 kOhm, C1h = 85 pF, C2h = 5.3 pF; the
comparator taps are 20 kOhm and 1 pF from the integrating node of each half.

Pulse ripple: an up pulse of one VCO period (244 ps, 24 fC) lands on C2h and lifts that half by 4.6 mV, the
ring's mean input by 2.3 mV (16 MHz, 0.4%), relaxing into C1h with R C2h = 8 ns; the DAC takes the same
charge out of the same half within the next two VCO periods, so little of it reaches the ring.

Across corners the filter stays as it is; Kvco at the band chosen for 4.1 GHz moves the bandwidth with it
(the oscillator bench's figures for ss and ff are in its run folders; the loop at ss and ff is run, not yet
designed for).

## Cancellation scale

The pump charge of a divider edge E VCO periods late is Icp * E * Tvco (|E| < 1 for the MASH 1-1). The DAC,
pulsed for 2 Tvco, delivers code * I_lsb * 2 Tvco with code = 63 E: I_lsb = Icp / (2 * 63) = 0.794 uA, full
scale Icp / 2 = 50 uA. Both sides scale with Tvco, so the match holds at every output frequency. Measured
LSB charge 0.382/0.391 fC against the ideal 0.387 fC: a gain error of -1.3%/+0.9% before any trim.

## The control window

The ring's control (the mean of the two halves) must stay inside the control window, 0.28 to 0.42 V, a
design constant from the issue "Analog margins" on, written once in benches/osc/window.sh: the loop locks
inside it at every corner and word, and pump up/down and DAC source/sink must match inside it. The
oscillator bench's range and overlap rows are taken over it. It replaced 0.20 to 0.50 V, the cascoded pump's
whole compliance at 0.665 to 0.735 V (circuits/kc_cp.sp), where at ss the pump's up current fell to 89.7 uA at
0.50 V (model fit bench, ss).

### The pump's, the DAC's and the bias's headroom over the window

Every current source and cascode of kc_cp, kc_dac and kc_bias has Vds above its Vdsat (BSIM-CMG's vdssat) over
the whole window at tt and ff, by 10.2 mV or more (the pump bench's DC deck, `make pump-mc`, schematic, runs on
the circuits of c8cabf1; the table by block and corner, with the figures before, is in benches/pump/README.md,
"Saturation margins"). At ss the pmos stacks cannot be saturated at the window's top: the pump's up cascodes are
saturated up to 0.353 V and the DAC's pmos unit cascodes up to 0.354 V (trim 31), which holds every ss lock
voltage (0.288 / 0.324 / 0.352 V at words 12.8 / 16.4 / 19.2, the model on this design's ss fit), and two
wide-swing references' cascodes (kc_cp's Npcr1, kc_dac's Mpbc) sit 23-24 mV below their Vdsat at every voltage
(docs/failures/pump-headroom-ss.md). The pump's up/dn mismatch over the window: +0.29 / -0.36 % (tt), +0.35 /
-1.04 % (ss), +0.35 / -0.36 % (ff) at 0.28 / 0.42 V, against +0.64 / -0.79, +1.29 / -1.85 and +0.58 / -0.90 %
before. The redesign moved ss's band search from band 12 (lock at 0.292 V) to band 11 (0.324 V) at word 16.4
(kcsim on the ss fit of c8cabf1; the loop bench at ss on its own fit: the same band, V0 0.3242 V).

## The loop's gain over words and corners (model)

The model's linearised loop at the lock point (kcsim, bench model, on each corner's fit: Kvco from the ring
table at the band the logic's search chose and the lock voltage, Icp from the pump table, the filter with the
corner's spread, the PFD's sampling delay). The runs: make wire2x's model bench at wirescale 1 at commit
442f42c (build/wire2x/run/x1/CORNER/model, 2026-12-19; the same bench and fit as CI's model bench), words
12.8 (3.2 GHz), 16.4 (4.1 GHz) and 19.2 (4.8 GHz), 5% DAC gain mismatch, calibration on:

| word | corner | band | lock voltage | Kvco (both inputs) | Icp | bandwidth | phase margin |
|---|---|---|---|---|---|---|---|
| 12.8 | tt | 4 | 0.324 V | 6.17 GHz/V | 99.97 uA | 5.39 MHz | 59.0 deg |
| 16.4 | tt | 7 | 0.337 V | 9.10 GHz/V | 99.94 uA | 6.12 MHz | 58.1 deg |
| 19.2 | tt | 9 | 0.347 V | 10.33 GHz/V | 99.91 uA | 5.95 MHz | 58.3 deg |
| 12.8 | ss | 8 | 0.288 V | 6.07 GHz/V | 99.27 uA | 5.96 MHz | 55.5 deg |
| 16.4 | ss | 12 | 0.292 V | 7.69 GHz/V | 99.28 uA | 5.90 MHz | 55.7 deg |
| 19.2 | ss | 14 | 0.316 V | 7.80 GHz/V | 99.30 uA | 5.21 MHz | 57.4 deg |
| 12.8 | ff | 1 | 0.375 V | 5.85 GHz/V | 100.25 uA | 4.46 MHz | 55.8 deg |
| 16.4 | ff | 4 | 0.362 V | 9.15 GHz/V | 100.29 uA | 5.30 MHz | 57.1 deg |
| 19.2 | ff | 6 | 0.360 V | 11.24 GHz/V | 100.30 uA | 5.53 MHz | 57.3 deg |

Every bandwidth is inside +-25% of 5 MHz (3.75 to 6.25 MHz): 4.46 to 6.12 MHz, the phase margin 55.5 to 59.0
degrees. It holds because the new ring's gain relative to its frequency at the lock point, Kvco / f0, is
nearly the same over the bands that hold 3.2 to 4.8 GHz (1.9 to 2.2 /V at tt, 1.3 to 1.8 at ss, 1.6 to 2.2
at ff, oscillator bench full mode, benches/osc/README.md), and Kvco / N = (Kvco / f0) * fref: the divide
value's 1.5 times over the range is met by Kvco's own rise with the band (circuits/kc_ring.sp: band
segments of footer current). The high side is the tight one: 6.12 MHz at tt, word 16.4, 2% inside the
limit; about 4% less pump current would centre the spread, and would move the DAC's full scale (Icp / 2)
and the trim's centre with it (docs/calibration.md, "The trim's cover"), so it is left as it is.
The pump current is set once, not with the band.

Every lock voltage is inside the control window (0.28 to 0.42 V); the lowest is ss at word 12.8, 0.288 V,
8 mV inside. The band search holds the filter at vmid and picks the band nearest the target there; at ss the
held voltage moved by about one band step during the search (kcsim's series), so the search landed one
band high at words 12.8 and 16.4 and the loop locks low in the window (benches/osc/README.md).

Before this issue (ring of 75 transistors, CI's run of 92378da): 4.25 to 5.85 MHz, 55.8 to 59.4 degrees.

### On the 20 nm circuits (the issue "Every transistor on the kit's one 20 nm gate")

The same figures from bench model in CI's run of ca242a2 (2026-12-22; every transistor at l=20n; model):

| word | corner | band | lock voltage | Kvco (both inputs) | Icp | bandwidth | phase margin |
|---|---|---|---|---|---|---|---|
| 12.8 | tt | 5 | 0.332 V | 6.24 GHz/V | 99.90 uA | 5.45 MHz | 58.9 deg |
| 16.4 | tt | 8 | 0.344 V | 8.73 GHz/V | 99.89 uA | 5.89 MHz | 58.4 deg |
| 19.2 | tt | 10 | 0.351 V | 9.92 GHz/V | 99.89 uA | 5.74 MHz | 58.6 deg |
| 12.8 | ss | 8 | 0.321 V | 6.00 GHz/V | 98.97 uA | 5.88 MHz | 55.7 deg |
| 16.4 | ss | 11 | 0.351 V | 6.42 GHz/V | 98.84 uA | 5.02 MHz | 57.9 deg |
| 19.2 | ss | 14 | 0.330 V | 7.96 GHz/V | 98.93 uA | 5.28 MHz | 57.2 deg |
| 12.8 | ff | 2 | 0.384 V | 5.70 GHz/V | 100.1 uA | 4.36 MHz | 55.5 deg |
| 16.4 | ff | 5 | 0.375 V | 8.88 GHz/V | 100.1 uA | 5.15 MHz | 56.9 deg |
| 19.2 | ff | 7 | 0.371 V | 11.04 GHz/V | 100.1 uA | 5.43 MHz | 57.2 deg |

Every bandwidth is inside +-25% of 5 MHz: 4.36 to 5.89 MHz, the phase margin 55.5 to 58.9 degrees. The
segmented quantizer's mode (the same bench, its own band search) has ss at word 19.2 in band 13 at 3.87 MHz and
60.0 degrees, 0.12 MHz inside the bound; every other word and corner as above. The lock voltages are inside the
control window; the highest, ff at 12.8, 0.384 V.

## The whole loop

Runs: `make loop CORNER=tt|ss|ff` (benches/loop/run.sh with its deck code benches/loop/deck.sh; the sign-off
bench loop runs the same script), all blocks as transistors, the logic co-simulated in manual mode (band, trim
and offset code from the register overrides, calibration off). Schematic, noiseless.

Since the issue "Sign-off as the specification writes it" the bench first measures the blocks itself
(benches/model/fit.sh in its own folder, as the model bench does) and starts the transistor loop in the band
that the logic's own band search picks in kcsim on that fit (cold start at word 16.4, calibration off, trim 16:
tt band 7, ss band 12, ff band 4, locking at about 0.337, 0.292 and 0.362 V), not in a band from a table (it
was tt 7, ss 10, ff 4: docs/failures/loop-band-from-a-table.md). It runs 40 reference cycles from R3 (30
before), judges lock over the last 20 and compares kcsim's run of the same step over the first 20
(step_error_pct, "The model against the transistors" below).

**The output gate in the loop deck** (the issue "A clock an SoC can plug in"): kc_analog's port oe (kc_buf's enable)
is tied on by a source at the logic level in every run of the bench (the preset runs, the twin and the loop), so the
buffer runs from the start as it did before the gate, and the lock figures are those of a running output. The
logic's own pin oe (dout[60]) is bridged to a node oe_l that nothing reads: with the logic's pin wired to the
gate instead, the output would be off in the preset runs and the twin (pll_en never rises there) and in the loop
until about 24 ns, so the preset snapshot, the twin's edges and the step would see a different buffer load
history. The gate's own figures are the gate bench's (benches/gate/README.md). The deck's EN write is 5
(oe_on with the enable), as a driver forcing the output on would write it.

The start is a clean 20 ps phase step (design review item 4): ring, buffer and divider start from the state
of an open-loop run at V0 (a chain of secant runs, each from the last state of the one before: an operating
point with the ring's outputs held apart converged only at some control voltages, docs/failures/
loop-step-2ps-op.md; the snapshot is taken 1.5 ns after a divider edge of the last of them, the run at V0);
every filter node starts at V0 (at rest); the reference meets the three reset cycles R0..R2 exactly (their
edges come from an open-loop twin of the same deck with the ring's control held at V0, run to just past R2;
R3 = R2 + (R2 - R1), within 0.06 ps of the twin's own R3 when it ran that far), so no pump charge flows before
R3; its next edge comes 20 ps before R3, the first modulated divider edge, and it runs at 250 MHz from there.
The loop then runs 40 reference cycles from R3; the figures are over the last 20.

Lock at ss (review item 3) was the start, not the bandwidth: the old start left about 21 fC on C2h and the
ring was still speeding up after its operating point (+1500 ppm at ss); together they made the -20 ps dip and
its slow recovery (docs/failures/loop-ss-no-lock.md, loop-start-charge-on-c2.md, loop-ring-slow-settling.md).
Kvco at ss band 14 is 5.68 GHz/V, 16% below tt's loop gain; a linear loop with these gains settles with
0.25 ps of drift. Pump mismatch moves the static offset: the loop settles near -3 ps at ss, +2 ps at tt and ff.

Development runs of the committed deck, 2 ps largest step, 40 cycles from R3 (build/loop-dev, runs p-tt,
p-ss2, p-ff; circuits of commit 9268fe2, logic 3d33221):

| | tt | ss | ff |
|---|---|---|---|
| band, V0, Kvco at V0 | 11, 0.351031 V, 8.10 GHz/V | 14, 0.357988 V, 5.68 GHz/V | 4, 0.351242 V, 9.49 GHz/V |
| locked | 1 | 1 | 1 |
| spe_mean (signed mean) | 1.99 ps (+1.99) | 3.32 ps (-3.32) | 2.03 ps (+2.03) |
| drift / divider frequency error | 1.71 ps / 33 ppm | 2.25 ps / 44 ppm | 2.07 ps / 41 ppm |
| largest phase error (the modulator's pattern) | 149.8 ps | 150.9 ps | 150.0 ps |
| phase at R0, R1, R2 / R3 | -0.6, -1.0, -1.0 / 19.3 ps | -0.4, -0.9, -1.0 / 19.0 ps | 1.8, 2.8, 3.4 / 23.6 ps (an earlier twin of ring, buffer and divider only) |
| five-cycle means of the phase less the modulator's pattern E Tvco, from R3 (ps) | 16.7, 8.2, 3.3, 1.2, 0.8, 1.4, 2.3, 3.3 | 15.7, 5.8, -0.9, -4.1, -4.8, -4.1, -2.9, -1.6 | 20.0, 9.9, 4.3, 1.4, 0.6, 1.3, 2.3, 3.7 |
| power: ring / divider / buffer / pump+DAC+bias / PFD+comparator = total (mW) | 0.224 / 0.024 / 0.031 / 0.130 / 0.039 = 0.448 | 0.144 / 0.022 / 0.028 / 0.125 / 0.037 = 0.356 | 0.364 / 0.027 / 0.036 / 0.137 / 0.042 = 0.606 |
| steps / Newton iterations | 86,924 / 307,685 | 86,934 / 289,501 | 86,921 / 306,146 |

(The PFD and comparator line grew from 0.017 to about 0.04 mW with the new comparator.) The bench now runs
with a largest step of 4 ps at tt and ss and 2 ps at ff (docs/failures/loop-step-4ps-ff.md: at tt and ss every
loop figure within 0.25 ps of the 2 ps runs) and 34 cycles, for CI's CPU budget; the sign-off figures are the
README's, from CI.

The sign-off runs of the issue "Logic, model and corners" (CI's `signoff run signoff/kiloclock.toml`, bench loop,
on a clean clone of 11be86d; schematic, noiseless; 4 ps largest step at tt and ss, 2 ps at ff, 34 cycles from
R3, figures over the last 20; the deck has since been made cheaper, below):

| | tt | ss | ff |
|---|---|---|---|
| band, V0, Kvco at V0 (preset) | 11, 0.351534 V, 8.07 GHz/V | 14, 0.358734 V, 5.64 GHz/V | 4, 0.351242 V, 9.49 GHz/V |
| locked | 1 | 1 | 1 |
| spe_mean (signed mean) | 2.09 ps (+2.09) | 3.97 ps (-3.97) | 1.92 ps (+1.92) |
| drift / divider frequency error | 0.43 ps / -2.8 ppm | 0.56 ps / -7.7 ppm | 0.35 ps / -8.9 ppm |
| largest phase error | 149.1 ps | 151.0 ps | 149.0 ps |
| five-cycle means of the phase less E Tvco, from R3 (ps) | 17.0, 8.9, 4.1, 1.9, 1.5, 2.1, 2.7 | 15.9, 5.9, -1.0, -4.1, -4.9, -4.1, -3.0 | 18.7, 9.6, 4.5, 1.9, 1.2, 1.7, 2.6 |
| power: ring / divider / buffer / pump+DAC+bias / PFD+comparator = total (mW) | 0.224 / 0.024 / 0.031 / 0.130 / 0.039 = 0.448 | 0.145 / 0.022 / 0.028 / 0.125 / 0.036 = 0.356 | 0.364 / 0.027 / 0.036 / 0.137 / 0.042 = 0.606 |
| steps / Newton iterations | 37,508 / 159,303 | 37,511 / 149,147 | 74,908 / 263,318 |

The compare bench in the same run (22 cycles from R3, kcsim on the fit's step subset made in the bench):
step_error_pct tt 12.7%, ss 16.6%, ff 13.0% against the specification's 20% (the linear loop with the
blocks' gains: 16.4, 15.7 and 20.8%).

### The cheaper deck (CI's CPU budget)

CI took 208 core-minutes against 150, most of it in the loop and compare benches' transistor decks. The deck
now (benches/loop/deck.sh): the snapshot comes from the last secant run itself (the run at V0; no 12 ns r3
run and no second run repeating it up to the snapshot), the twin stops just past R2 (R3 extrapolated), the
loop bench runs 30 cycles from R3 instead of 34 (the figures are still over the last 20), and the largest
time step is 4.8 ps at tt and ss (51 steps a 4.1 GHz period) and 3 ps at ff, where 2 ps was needed only for
one snapshot's operating point (docs/failures/loop-op-ff-noopiter.md); since the issue "Every transistor on the
kit's one 20 nm gate" 4 ps at tt (docs/failures/loop-tt-timestep-20n.md; the table below is of the runs before). The register writes at the start of
every deck were widened on the way (docs/failures/loop-register-write-missed.md: a 4.8 ps step passed over a
4 ps write pulse). Development runs of the committed deck (schematic, noiseless; by hand, `bash
benches/loop/run.sh CORNER` and `bash benches/compare/run.sh CORNER`, run folders outside the tree, not kept,
the deck of commit b8a55c0, but that ff's first loop run still had the earlier 4 ps register-write pulses and run ss4c ran with KC_TMAX=4p; circuits and fit script as committed; CPU is bash `time` user of the whole bench on this
8-core machine with four to seven other runs beside it, which moves it by up to 30%: the same ff loop deck,
45,510 steps, took 750 s of CPU once and 981 s the second time):

| | tt | ss | ff |
|---|---|---|---|
| loop: largest step, cycles from R3 | 4.8 ps, 30 | 4.8 ps, 30 | 3 ps, 30 |
| loop: V0, Kvco (preset) | 0.351845 V, 8.06 GHz/V | 0.359150 V, 5.63 GHz/V | 0.351452 V, 9.49 GHz/V |
| loop: locked, spe_mean (signed), drift | 1, 1.29 ps (+1.29), -1.38 ps | 1, 2.49 ps (-2.49), -2.27 ps | 1, 1.91 ps (+1.91), -1.45 ps |
| loop: five-cycle means of the phase less E Tvco from R3 (ps) | 16.5, 7.9, 3.1, 0.8, 0.2, 0.9 | 16.0, 6.6, 0.2, -3.0, -3.9, -3.4 | 18.4, 9.0, 3.9, 1.3, 0.8, 1.5 |
| loop: power total (ff: ring / divider / buffer / pump+DAC+bias / PFD+comparator) | 0.448 mW | 0.357 mW | 0.607 mW (0.364 / 0.027 / 0.036 / 0.137 / 0.042) |
| loop: steps, CPU of the bench | 29,034, 12.2 min | 27,988, 10.9 min | 45,511, 20.3 min (17.1 in the first run) |
| compare: step_error_pct (linear loop) | 8.6% (11.7%) | 12.2% (11.6%) | 10.7% (18.3%) |
| compare: the step at R3, transistor / model | 19.19 / 19.85 ps | 18.93 / 19.75 ps | 21.74 / 20.10 ps |
| compare: CPU of the bench (fit's step subset included) | 14.2 min | 12.3 min | 20.0 min |

Against 4 ps at ss, with the same deck and start (run ss4c): step_error_pct 13.3% (linear 12.5%), the step at
R3 19.02 ps; so 4.8 ps moved the comparison by 1.1 points there. The loop's static phase error moved by about
1 ps at tt against CI's 4 ps run of the previous deck (2.09 ps; the five-cycle means from cycle 5 on lie about
1 ps lower), within the row's 25 ps by far. At ff the reset cycles met the reference at -0.47, +0.59 and
+1.25 ps, so the step at R3 came out 1.7 ps long: the filter halves move by about 0.1 mV in the first
nanoseconds (their start at V0 is not the pump's and DAC's own output state; about 9 fC), and at ff's
9.5 GHz/V that is about 250 ppm, about 0.9 ps a divider period. The model starts from its own 20 ps step, so
this start difference is inside the compared figure (it is at most 1.7 ps of a 20 ps step here).

### CI's CPU: the first run of the cheaper deck, and the solver

CI's run of the cheaper deck (`bash .ci/run` on a clean clone of 4b56993, HOME empty) took 2095 s of wall
time (34.9 min, within 45) but 165.2 core-minutes (over 150). ngspice's own counts show why: the loop decks
ran at 6.3 to 7.0 ms of CPU a Newton iteration there, against 3.8 to 4.9 ms for the same decks (the same
iteration counts to the unit: tt 142,803, ss 115,551, ff 199,741) in the development runs above, and 6.1 ms
when one such deck ran alone on the otherwise idle machine afterwards; four copies side by side cost 15% more
each than one. So the CPU a unit of work costs on this machine moved by up to 1.7 times over the day with
nothing in the project changing, and CI's core-minutes move with it. Counted in iterations the deck's work fell:
the loop bench's three decks from 571,700 Newton iterations (the previous deck, 34 cycles, 4 ps and 2 ps) to
458,100.

Two more cuts, measured on a 30 ns part of the tt loop deck (development runs recorded in commit 9b69f15, not kept): ngspice's KLU solver
(`.options klu`) in place of Sparse 1.3 took 180.6 s against 211.7 s side by side, with the same Newton
iterations (31,907 against 31,906) and time points; a looser reltol (2e-3 against the default 1e-3) saved 2%
of the iterations at 4 ps (tt) and at 4.8 ps over the whole ss loop (113,014 against 115,551), so it was not
taken. KLU is now in every transient deck of the loop, compare, oscillator, model fit, filter and ring noise
benches; the .noise decks keep the default sparse solver (KLU breaks .noise, as the notes on this machine
say). KLU against Sparse on the same decks (development runs recorded in commit 9b69f15, not kept): the ss compare bench 12.341% against
CI's 12.338% (the same 87,964 against 87,960 iterations, 3.9 ms an iteration against 4.7 ms for the earlier
development run of that deck); the model bench at ss jitter 2.9301 against 2.9302 ps, cancellation 3.678 dB
both, cal_error 0.4642 against 0.4627%; the oscillator bench at tt fmax 7.621261565 against 7.621261567 GHz; the loop bench at tt spe_mean 1.292 against 1.288 ps, drift -1.28 against -1.38 ps (143,628 against 142,803 iterations), and at ff spe_mean 2.50 against 1.91 ps, drift -1.68 against -1.45 ps, 17.3 CPU minutes: there the first preset run's operating point (the ring kicked apart) failed under KLU and converged with noopiter, so the chain of preset runs and the snapshot differ, a different but equally clean start.

### CI's CPU with the issue "Analog margins"

The issue added two command benches (duty: 0.9 to 1.1 CPU-minutes a corner; pump: 1.7 to 1.9) and two
planted faults (the ring's layout slip reruns the oscillator bench at three corners, about 7 core-minutes;
the pump's fault the pump bench, about 5), and its DAC made the model fit's DAC-against-voltage deck at ff
longer (about 90 s). CI's run of a4e7b6f took 1884 s and 158.37 core-minutes, over 150; its ss loop and
compare benches each spent about 85 s on four failed operating points of the first preset run (the 0.6:0.4
kick, which the new ring does not solve at ss: noopiter, sparse, sparse and noopiter, then the next kick 1:0
solved at once). Cuts: the compare bench runs 20 cycles from the step (the least it accepts; was 22), already
in both runs (model_agreement 15.96 / 11.63 / 17.76% at tt / ss / ff in both), and, after the first run, the
preset tries 1:0 first at ss (benches/loop/deck.sh; tt and ff keep 0.6:0.4, which solves there), about 3
core-minutes over the two benches. CI's run of a745aae: 1744 s (29.1 min) and 140.01 core-minutes, every figure the same as
a4e7b6f's: most of the 18 core-minutes between the two runs is the host's speed, not the kick. make wire2x's runs at 1x measured the benches' CPU alone (build/wire2x/run/x1/CORNER/BENCH/cpu_min):
loop 15.0 / 13.7 / 19.9, model 5.4 / 4.5 / 7.1, osc 2.5 / 2.3 / 2.3, duty 0.9 / 1.0 / 1.1, pump 1.8 / 1.9 / 1.7
CPU-minutes at tt / ss / ff. The host's speed still moves CI's total by 10 to 20% from run to run.

### The sign-off runs of the cheaper deck

CI's `signoff run signoff/kiloclock.toml` on a clean clone of 92378da (benches loop and compare; schematic,
noiseless; 4.8 ps largest step at tt and ss, 3 ps at ff, KLU; loop 30 cycles from R3, figures over the last
20; compare 22 cycles). Wall 1750 s and 138.44 core-minutes for the whole of CI; the loop decks ran at 4.6 to
5.2 ms of CPU a Newton iteration.

| | tt | ss | ff |
|---|---|---|---|
| band, V0, Kvco at V0 (preset) | 11, 0.351845 V, 8.06 GHz/V | 14, 0.359150 V, 5.63 GHz/V | 4, 0.351452 V, 9.49 GHz/V |
| loop: locked, spe_mean (signed), drift, divider frequency error | 1, 1.29 ps (+1.29), -1.28 ps, -49 ppm | 1, 2.49 ps (-2.49), -2.27 ps, -80 ppm | 1, 1.89 ps (+1.89), -1.15 ps, -49 ppm |
| loop: largest phase error | 150.2 ps | 150.0 ps | 150.6 ps |
| loop: power total | 0.448 mW | 0.357 mW | 0.607 mW |
| loop deck: Newton iterations, CPU | 143,628, 731 s | 115,554, 595 s | 200,736, 978 s |
| compare: step_error_pct (linear loop), largest point error | 8.4% (11.5%), 3.42 ps | 12.3% (11.6%), 3.09 ps | 9.8% (17.4%), 4.00 ps |
| operating-point reruns (aborts.txt, preset_ops.txt) | none | the first preset run's first kick (0.6/0.4 vdd) failed plain, with noopiter, with sparse and with sparse and noopiter; the next kick (1/0) converged under KLU (loop and compare) | the first preset run: plain and noopiter failed, sparse converged (loop and compare); the fit's PFD deck: sparse (model and compare) |

### The whole loop with the segmented quantizer (bench loop_sq)

The same deck with CTRL bit 6 set (benches/loop/run.sh --modulator sq; the issue "The segmented tone-free
quantizer as a second modulator mode"): kc_div's w4 = 1 from the logic's dout[58], so the DAC's pulse is divo's,
4 VCO periods; R0..R10 carry m = NINT (the quantizer's eight pipeline stages), so the reference meets each of
them and the 20 ps step stands at R11, the first modulated edge; the lock figures on the phase less E * Tvco
(kcmeas loop --pattern, E from the logic's own m in the run). One run at tt (schematic, 2026-12-21, by hand in a
folder outside the tree, the fit of the same script's run just before it given as KC_FIT; the logic of the
branch's commit bc561d7, whose m series kcsim reproduces unchanged with the later clock-gated logic):

| | tt |
|---|---|
| band, V0, Kvco at V0 (preset) | 7, 0.337374 V, 9.34 GHz/V |
| locked (on the phase less the pattern / as measured) | 1 / 1 |
| spe_mean, drift, divider frequency error | 2.85 ps, 2.89 ps, +36.6 ppm |
| largest phase error, less the pattern / as measured | 5.5 ps / 190.3 ps |
| m over the 40 cycles, E | 15..17 (word 16.4), E in -1.0..+0.6 VCO periods |
| five-cycle means of the phase less E Tvco from R11 (ps) | 22.0, 11.8, 5.9, 4.4, 1.1, 1.8, 4.6, 4.0 |
| power: ring / divider / buffer / pump+DAC+bias / PFD+comparator = total (mW) | 1.174 / 0.024 / 0.179 / 0.190 / 0.040 = 1.608 |
| steps / Newton iterations; CPU of the bench without its fit | 59,113 / 240,851; 2657 s (load average 7 to 8) |

The model's step comparison is not made in this mode (the bench's header); the linear loop's, for the record:
33.0% (largest point error 8.0 ps), as the MASH mode's 33.02% (8.54 ps) at tt in CI's run of f338cd8; the linear
loop takes the DAC's cancellation as exact (linear.awk). The MASH mode's bench on the same fit after kc_div's w4
(tt, 2026-12-21, by hand, KC_FIT, w4 = 0 from the logic): locked 1, spe_mean 4.71 ps (CI's run of f338cd8:
4.99), pe_max 151.5 ps (151.9), drift -0.21 ps (-0.30), -4.1 ppm (-2.8), power 1.608 mW (1.608), step_error_pct
3.44% (5.42), linear 30.7% (33.0); the causes of these moves (en 0.6 ps shorter with w4 = 0, this run's fit, the
model of the merged logic branch) were not separated.

Since 2026-12-21 the mode's open-loop twin runs as far as the MASH's (to 1.5 ns past R2) and the reference's
edges at R3..R10 and R11 come from R(k) = R2 + (k - 2)(R2 - R1) (benches/loop/deck.sh, ntwin): the twin's own
R3..R10 of CI's run of 1f3ead5, whose twin ran to R10, lay +0.105, -0.056, -0.158, -0.092, -0.118, -0.138, -0.092
and -0.106 ps from that line. The bench by hand at tt on that change (`KC_FIT_JOBS=3 KC_RUNDIR=... bash
benches/loop/run.sh --modulator sq tt`, its own full fit, byte for byte CI's but the "made by" line; load
average 4 to 9), against CI's run of 1f3ead5: locked 1 (1); spe_mean 2.75 ps (2.85), drift 2.72 ps (2.89),
+33.0 ppm (+36.6), largest phase error less the pattern 5.27 ps (5.48), as measured 190.32 ps (190.33); steps
59,087 (59,113); the twin 11.7 ns, 3,398 steps, 91 s (42.9 ns, 12,334 steps, 464 s); R0..R2 and the start's
charge the same to every printed digit; the loop's phase at R3..R11 moved by -0.07 to +0.25 ps (its reset
cycles drift to about 5 ps late on their own: 1.18 to 5.02 ps at R3..R10, 25.47 ps at R11 against 25.23);
the bench's CPU 2442 s (3235 s under CI's load; its transient 1781 s against 2050 s).

### loop_sq in the low-spur configuration (the issue "A low-spur configuration")

Since this issue the bench loop_sq writes CTRL = 253 (ls | 125): kc_pfd's dn is held on while kc_div's en is high
(kc_pfd's header), so the loop settles with the reference first, at pe_ls = W I_dn / I_up - tr (W = 4 Tvco); the
deck puts every reset cycle's reference edge pe_ls before its divider edge and R11's pe_ls + 20 ps before it
(benches/loop/deck.sh, deck_ls_pe, from the bench's own fit at V0; the model's ls step mode was not on the branch),
and the no-slip test takes its 500 ps above pe_ls. One run at tt (schematic, `signoff sim signoff/kiloclock.toml
loop_sq --corner tt`, branch lscirc27 at f6f6fac, 2026-12-22, run here):

| | tt |
|---|---|
| band, V0, Kvco at V0 (preset) | 8, 0.344587 V, 8.95 GHz/V |
| pe_ls (start, from the fit: 975.61 ps x 99.972 / 99.809 uA - 44.909 ps) | 932.30 ps (the ls check at tt, benches/pfdcp ls: 932.5 ps) |
| pe at R11 (pe_ls + the step) | 952.76 ps |
| locked (on the phase less the pattern / as measured) | **0 / 0**: drift 5.88 ps against 5 ps (docs/failures/loop-sq-ls-drift.md) |
| mean of pe - E Tvco, divider frequency error | 940.24 ps, +49.3 ppm |
| largest pe - E Tvco / pe as measured over the window | 947.6 ps / 752.5 .. 1085.5 ps (above 0 at every edge) |
| five-cycle means of pe - E Tvco from R11 (ps) | 954.1, 948.5, 944.4, 945.2, 936.1, 938.5, 945.8, 940.5 |
| power: ring / divider / buffer / pump+DAC+bias / PFD+comparator = total (mW) | 1.190 / 0.024 / 0.193 / 0.244 / 0.040 = 1.691 |
| linear loop, for the record (the series less pe_ls) | 59.6% (largest point error 18.4 ps) |
| steps / Newton iterations; CPU of the bench | 64,066 / 252,596; 1288 s |

The same deck with every reference edge 7.9 ps earlier (by hand, build/loop_sq_var_tt): drift 6.25 ps, pe at R10
930.6 ps against 930.4, so the start's estimate does not set the result (the reset cycles are closed-loop).

With the DAC's trim preset where the calibration would take it (the deck's deck_band since this run: kcsim's run g
at trim 16 on the bench's own fit in the quantizer's mode with ls, g16 = 1.0441 at tt, and kc_dac's trim ratios
(218 + 4 t) / 282 give trim 13; docs/failures/loop-sq-ls-drift.md), the same bench at tt (a clean copy of main with
the issue's branches and the preset, 2026-12-22, run here): **locked 1 / 1**, drift 4.88 ps (limit 5), mean of
pe - E Tvco 940.95 ps, divider frequency error +14.8 ppm, pe as measured 752.2 .. 1086.4 ps, power 1.687 mW, the
linear loop for the record 60.3% (18.8 ps); 64,063 steps, the transient 840 s. The settling test's margin is
0.12 ps: what drifts is the quantizer's uncancelled white residue (requantization and the DAC's INL), as in the
plain loop's 4.42 ps. (The linear loop's figure compares the transistor's step about pe_ls with a linear loop
that has no held dn: not a row, kept for the record.)

### The bench for less, and its lock at any word (the issue "A sign-off that fits its time", parts 3 and 11)

Schematic, noiseless ngspice transients, all run here on 2026-12-21 with `make loop` (this machine, other
workers' runs beside them at a load average of 1 to 14, so CPU and wall times are loaded ones and differ from
run to run by more than the changes below). "Before" is the branch start c09a182 (a worktree of it); "after"
is a clean worktree of this branch at 536370f (its later commits change comments and where an override is
refused, no deck). A trial in between (2188c52 for tt, ff and loop_sq, 4c3f848 for the two other words) took
the preset's second voltage from the ring table at 16.4 too (below). The fit's ngspice ran one at a time in
every after run (KC_FIT_JOBS=1; two in the before runs): a scheduling setting only (fit.txt the same to the
byte but its "made by" line, tt and ff).

**Saving what is written.** Every deck of the bench now carries `.save` lines for what its `wrdata` writes: the
loop its 16 vectors, the open-loop twin its 8, and every preset run after the first the nodes the chain reads of it
(the 149 nodes of ring, buffer and divider that the next run's and the loop's `.ic` take, with op, on, en, divo and
out; the first run writes every vector, 932 at tt, and its header names them). Checked on short runs of the decks
as the bench wrote them (tt, tstop cut): the loop deck (4 ns, 1,187 steps) and the twin (2 ns, 606 steps) wrote the
same file to the byte (cmp) with and without the `.save` lines, at 37.1 against 22.9 MB and 30.0 against 23.1 MB of
peak memory; the first preset run's deck (0.5 ns) wrote the same values in every saved column (147 rows, 0
differing) and the same `.ic` line (cmp). In the whole bench: the twin's twin.txt of the after runs at tt and ff
equals the before runs' (cmp), and so do every preset run's frequency file (pre_*.fig); and so does the loop's
whole loop.txt (tt 50,206 steps, ff 71,217: cmp), so every figure the deck gives is the same. The bench's largest
resident set: 652.5 MB before and 151.4 MB after at tt, 964.0 and 215.7 MB at ff (/usr/bin/time of make loop). The
CPU is not: the runs here met other loads (tt 1467 s before at a load average of about 13, 1041 s after at about 3;
ff 1214 s before at about 1, 1361 s after at about 3), and the two short runs above ran side by side at 31.6 and
31.1 s (loop) and 16.4 and 17.5 s (twin): the review's -7% on one reference cycle's deck run twice is not resolved
here.

**The preset's second voltage.** The first preset run stays at the fixed 0.33 V (its operating point from a
kick: docs/failures/loop-step-2ps-op.md). At the sign-off's word 16.4 the second stays the fixed 0.37 V, so
that the sign-off's chain and figures stay those of before; at every other word (and at 16.4 with
KC_PRESET_TABLE=1, by hand, never signed off) it is the voltage at which the fit's ring table (fit.txt's
ring_vc_v and ring_f_ghz_b<band>, the ring's own f(V) at the corner, linear between its points) gives the
target, once scaled by the first run's measured f(0.33 V) over the table's (0.9976 at tt, 1.0007 at ss, 0.9978
at ff); a fixed 0.37 V is 82 mV from V0 at 12.8 at ss. The trial of the table's voltage at 16.4 (2188c52;
tt from its make loop run, ss and ff from the preset step alone on the after runs' own ss and ff fits: `deck_setup;
deck_band; deck_preset` of each tree, the same code): the second run landed within 300 ppm of the target (tt
+288, ss -266, ff +154 ppm), and

| trial at 16.4 | tt | ss | ff |
|---|---|---|---|
| preset runs, fixed 0.37 V / table | 4 / 5 | 5 / 3 | 5 / 4 |
| V0, fixed / table | 0.337378 / 0.337385 V | 0.324067 / 0.324069 V | 0.361966 / 0.361962 V |
| f(V0) less the target, fixed / table | -9.3 / +11.6 ppm | +0.5 / +13.4 ppm | -1.7 / -3.1 ppm |
| Kvco, fixed (runs from b on) / table (every run) | 9.34 / 8.89 GHz/V | 6.66 / 7.42 GHz/V | 9.22 / 8.21 GHz/V |

So 14 runs became 12 over the three corners, not one fewer at each: near the target a run's reading scatters
by up to about 40 ppm about the line of the ring's slope, the size of the 30 ppm rule itself (tt, table:
0.337373, 0.337393 and 0.337385 V read -49.6, +33.6 and +11.6 ppm; at about 2.2 ppm a uV the first lies some 40
ppm below the line through the other two; each run starts from the last state of the one before, and the ring
still settles from run to run: docs/failures/loop-ring-slow-settling.md). The start moved with it, and with
it every loop figure: at ff (make loop, 2188c52) step_error_pct (model_agreement) read 19.93% against 19.28%
before (limit 20%; the transistor's phase at R3 27.259 against 27.255 ps, step_mean_err 3.76 against 3.60
ps), spe_mean 3.81 ps as measured against 3.68, locked 1; at tt 2.53% against 3.44%, spe 4.63 ps as measured
against 4.71. For about 25 s of CPU a run saved, the sign-off's start is not worth 0.65 points of
model_agreement's 0.72 at ff, so 16.4 keeps the fixed voltage. Kvco, for the record and the linear loop only
(no row reads it): with the table's voltage the runs from b on lie within 0.2 mV of each other and their slope
was the scatter's (9.85 GHz/V at tt), so it is then the slope over every run, the first included (a chord from
0.33 V to V0, where the fixed voltage's is one from V0 to 0.37 V: ss band 11's table has 7.24 GHz/V from 0.315
to 0.35 V and 5.72 from 0.35 to 0.385); at 16.4 it is the runs' from b on, as before. The model's own Kvco at
its V0 (model_kvco_ghz_per_v) is printed beside it as before.

**The preset's window at any word.** Each preset run lasts at least 33 periods (kcmeas freq skips 16 rising
edges and counts 16 periods) at 0.9 times the target and at 0.97 times the ring table's frequency at its
voltage (the first run's, at 0.33 V, may lie below the target), never under 9 ns: 9 ns at 16.4 at every corner
and at 19.199 as before, 11.5 ns at 12.8 (docs/failures/loop-preset-window-low-freq.md).

**The fit's PFD decks** were already side by side in the fit's job pool (commit fa8cbc3, the issue "The
segmented tone-free quantizer as a second modulator mode": sim_all on the five pfd_* decks after the div bench,
whose edge they take); nothing changed here.

**The lock criterion at any word.** The bench now judges lock on the phase less the modulator's pattern,
pe - E * Tvco, in both modes (kcmeas loop --pattern, E from the logic's own m in the run: README.md, "Lock
criterion"), as loop_sq did, and prints the figures as measured beside them with the prefix raw_
(raw_locked, raw_spe_mean_ps, raw_drift_ps, raw_fdiv_err_ppm, raw_pe_max_ps, raw_phase_mean_ps). The MASH's
pattern drops out of the window only where its period divides it (16.4): at 19.199 E moves by about one VCO
period over the window (docs/failures/loop-lock-word-pattern-residue.md). Known-answer tests in make
meas-test (tests/meas/test_meas.cpp): a MASH 1-1-1 series at 19.199 (FRAC 13042) on a 20 ps delay reads -2552
ppm and locked = 0 as measured and locked = 1 with the pattern; 300 ppm slow it reads +300 ppm and locked = 0
with the pattern (the frequency test alone with the drift let through); a pattern file cut short or missing
fails. The sign-off rows keep their figures' names: loop.locked, loop.spe_mean_ps (now |mean (pe - E Tvco)|),
loop.step_error_pct (not from this window: unchanged) and the power lines (the same window, the same integral:
unchanged). At 16.4 the pattern nearly drops out, and only the criterion's figures move (the tables below).

**The word.** `make loop CORNER=ss WORD=19.199` (benches/loop/run.sh --word W; NINT = floor(W), FRAC =
round(65536 (W - NINT)), as kcsim does; the band from the bench's own band search at that word; run folder
build/loop/CORNER-wW; refused under the sign-off command, whose word stays 16.4). Both at ss, after (536370f):

| | 19.199 (NINT 19, FRAC 13042, 4.8 GHz) | 12.8 (NINT 12, FRAC 52429, 3.2 GHz) |
|---|---|---|
| band; band search's lock voltage; V0, f(V0) less the target; Kvco (every run) | 14; 0.315803 V; 0.316160 V, +10.7 ppm; 7.86 GHz/V | 8; 0.287689 V; 0.288283 V, +1.1 ppm; 6.42 GHz/V |
| preset runs (length each) | 4 (9 ns) | 4 (11.5 ns) |
| locked (raw_locked) | **1** (0) | **1** (1) |
| spe_mean, drift, fdiv_err (raw) | 1.155 ps, 0.428 ps, +5.99 ppm (7.270 ps, 2.501 ps, +2662.1 ppm) | 1.448 ps, 1.047 ps, +13.94 ppm (1.419 ps, 1.037 ps, +13.70 ppm) |
| pe_max (raw) | 1.761 ps (133.03 ps) | 2.491 ps (252.32 ps) |
| five-cycle means of pe - E Tvco from R3 (ps) | 18.0, 9.7, 3.7, 1.3, 0.9, 1.0, 1.3, 1.5 | 17.4, 8.7, 2.9, 1.1, 0.6, 1.2, 2.0, 2.0 |
| step_error_pct (largest point error); linear loop | 3.29% (0.854 ps); 11.96% | 1.65% (0.684 ps); 15.76% |
| power: ring / divider / buffer / pump+DAC+bias / PFD+comparator = total (mW) | 0.905 / 0.026 / 0.175 / 0.182 / 0.038 = 1.326 | 0.688 / 0.017 / 0.130 / 0.182 / 0.039 = 1.056 |
| loop steps; bench CPU (user + system), wall, largest resident set | 49,236; 1007.6 s, 16.8 min, 150.4 MB | 42,825; 875.1 s, 14.6 min, 175.3 MB |

The trial's runs of the same words (4c3f848: 10.9 ns preset runs at 12.8, Kvco over the runs from b on) locked
the same: at 19.199 every figure the same to the printed digit but Kvco (8.13 GHz/V) and the linear loop's
(13.10%); at 12.8 within 0.0003 ps (spe 1.4476 ps, drift 1.0466 ps), Kvco 5.83 GHz/V.

At 19.199 the raw figures are the review's held-out run's (2662 ppm, drift 2.51, pe_max 133 ps there) and the
phase less E Tvco its (five-cycle means 18.0, 9.6, 3.6, 1.2, 0.8, 0.9, 1.2, 1.4 ps there). The model's
comparison at other words runs on the fit made at 16.4's design constants (the div bench at 4.1 GHz, the DAC's
pulse at 16.4's VCO period): for the record.

**The sign-off's word, before and after** (`make loop CORNER=tt` and `CORNER=ff`; every figure the bench
printed; the after runs' figures are on the phase less E Tvco, their raw_ ones as measured):

| figure | tt before | tt after | ff before | ff after |
|---|---|---|---|---|
| phase_mean_ps | 4.709334889 | 4.665415848 | 3.68324933 | 3.639330289 |
| spe_mean_ps | 4.709334889 | 4.665415848 | 3.68324933 | 3.639330289 |
| phase_final_ps | 4.538232762 | 4.483147864 | 3.339237202 | 3.284152303 |
| pe_rms_ps | 97.65203089 | 4.677336457 | 97.51272999 | 3.667460794 |
| pe_max_ps | 151.5452512 | 5.16502603 | 150.3431034 | 4.741122363 |
| drift_ps | -0.2063250524 | -0.2212128628 | -0.631249654 | -0.6461374644 |
| fdiv_err_ppm | -4.13780616 | -4.510001421 | -17.2760926 | -17.64828786 |
| fout_ghz | 4.100015439 | 4.100016965 | 4.100069307 | 4.100070833 |
| locked | 1 | the same | 1 | the same |
| cycles | 43 | the same | 43 | the same |
| ring_mw | 1.174078346 | the same | 1.74575707 | the same |
| divider_mw | 0.02417900728 | the same | 0.02761846268 | the same |
| buffer_mw | 0.1792953837 | the same | 0.2358549347 | the same |
| pump_dac_bias_mw | 0.1902123292 | the same | 0.2008564919 | the same |
| pfd_comparator_mw | 0.04047738705 | the same | 0.04371483046 | the same |
| power_mw | 1.608242453 | the same | 2.25380179 | the same |
| step_cycles | 20 | the same | 20 | the same |
| step_error_pct | 3.43528196 | the same | 19.27544431 | the same |
| step_max_err_ps | 1.395297561 | the same | 5.98 | the same |
| step_max_err_cycle | 19 | the same | 1 | the same |
| step_mean_err_ps | 0.3836789024 | the same | 3.601998902 | the same |
| step_tr_first_ps | 20.9269 | the same | 27.2548 | the same |
| step_model_first_ps | 21.4248 | the same | 21.4538 | the same |
| linear_step_error_pct | 30.67626137 | the same | 43.65966541 | the same |
| linear_step_max_err_ps | 8.130802 | the same | 9.374114 | the same |
| model_v0_v | 0.336951 | the same | 0.362313 | the same |
| model_kvco_ghz_per_v | 9.10862 | the same | 9.19799 | the same |
| icp_ua | 100.070 | the same | 100.113 | the same |
| band | 7 | the same | 4 | the same |
| band_search_vc_lock_v | 0.336951 | the same | 0.362313 | the same |
| v0_v | 0.337378 | the same | 0.361966 | the same |
| f_preset_ghz | 4.099960294 | the same | 4.099991526 | the same |
| kvco_ghz_per_v | 9.3384 | the same | 9.2209 | the same |
| cycles_run | 40 | the same | 40 | the same |
| pe_r3_ps | 20.9269 | the same | 27.2548 | the same |
| start_charge_max_mv | 0.3634 | the same | 0.4755 | the same |
| loop_iterations | 205571 | the same | 270566 | the same |
| loop_steps | 50206 | the same | 71217 | the same |
| raw_phase_mean_ps | - | 4.709334889 | - | 3.68324933 |
| raw_spe_mean_ps | - | 4.709334889 | - | 3.68324933 |
| raw_pe_max_ps | - | 151.5452512 | - | 150.3431034 |
| raw_drift_ps | - | -0.2063250524 | - | -0.631249654 |
| raw_fdiv_err_ppm | - | -4.13780616 | - | -17.2760926 |
| raw_locked | - | 1 | - | 1 |

The deck and the wave are the same to the byte, so the only figures that moved are the criterion's, now on pe -
E Tvco: at both corners spe_mean and phase_mean by -0.0439 ps (the window's mean E, 0.00018 VCO periods: FRAC
26214 is not 0.4 exactly, so the pattern's period-5 mean is not quite zero), drift by -0.015 ps, fdiv_err by
-0.37 ppm, phase_final by -0.055 ps, and pe_rms and pe_max without the pattern (97.7 -> 4.68 ps and 151.5 -> 5.17
ps at tt); locked stays 1 and the raw_ figures are the figures of before to the digit. The rows: loop.spe_mean_ps
4.709 -> 4.665 ps at tt and 3.683 -> 3.639 at ff (ss not run at 16.4 here; the same -0.044 ps is expected there,
the E series being the logic's at the same word and start), loop.locked 1, loop.step_error_pct and the power
lines unchanged. The chain at ff, after: fit 189 s wall (one ngspice at a time), the five preset runs 111 s
(ngspice's own times), the twin 67 s, the transient 982 s (71,217 steps), 22.7 min wall for the bench.

The bench in the segmented quantizer's mode at tt (`bash benches/loop/run.sh --modulator sq tt`, the trial
2188c52, whose table start it took: 3 preset runs, V0 0.337378 V): locked 1 (raw 1), spe_mean 2.70 ps (raw
2.74), drift 2.78 ps, +35.1 ppm, pe_max 5.41 ps (raw 190.5), power 1.6076 mW, 59,125 steps; CPU 1033.6 s, wall
17.2 min, largest resident set 151.7 MB (the run of 2026-12-21 above: spe 2.75 ps, drift 2.72 ps, +33.0 ppm,
59,087 steps).

## The model against the transistors (model_agreement)

The loop bench (benches/loop/run.sh) measures the blocks itself (the model bench's own block benches,
benches/model/fit.sh, in its own folder), runs the corner's whole transistor deck on the clean 20 ps step for 40
cycles, and kcsim's step mode on the same start (at the model's own V0, so each run starts locked on its own
ring), and compares them point by point over the step's first 20 cycles: step_error_pct = 100 x rms of
(phi_tr - phi_model) / 20 ps, each phi the run's phase error less its own modulator pattern E Tvco
(meas/README.md, "step"). A linear loop with the blocks' gains is printed beside it for the record. Until the
issue "Sign-off as the specification writes it" a separate comparison bench did this on the loop bench's
transistor run and the model bench's fit (benches/share.sh); both are gone.

The model's PFD applied its static skew with the wrong sign (the loop settled at 2 m - pfd_offset instead of
pfd_offset, m the pump mismatch's share); fixed, the development runs above against the committed fits over
28 cycles gave tt 13.6%, ss 15.5% (42.8% before the fix), ff 16.0% (ff's start was 23.6 ps, the earlier twin);
the linear loop 15.2, 14.5 and 21.9%.

The issue "Sign-off as the specification writes it" found two more causes, each a condition of a bench, not of
the model's dynamics (a review had seen the model settle at the fitted PFD offset, -2.05 / -3.24 / -1.02 ps,
while the transistors settled at +1.29 / -2.49 / +1.91 ps):
- **The PFD bench's edges and voltage** (docs/failures/fit-pfd-offset-edges.md): the fit drove the PFD with
  20 ps edges at 0.35 V; the loop's reference edge is about 47 ps, kc_div's output edge 11 to 22 ps, and the
  bands lock at 0.29 to 0.36 V. The PFD deck now has the loop's edges, one deck at each of the control window's
  points, and kcsim takes the offset at the steered half's voltage: pfd_offset_ps at 0.28 .. 0.42 V is now
  +1.97 .. +3.51 ps at tt, -2.74 .. +4.48 ps at ss, +3.01 .. +3.59 ps at ff.
- **The transistor start** (docs/failures/loop-start-logic-outputs-op.md): the logic's outputs leave 0 V just
  after the operating point and leave charge on the filter (lfa +0.3 to +0.6 mV), so the step at R3 was 16.81
  ps at tt and 14.07 ps at ss. The loop's filter now starts below V0 by the jump the twin measures at 0.4 ns;
  the step at R3 is then 20.62 ps at tt and 19.15 ps at ss.

Runs of the loop bench by hand on the final deck (`KC_RUNDIR=DIR bash benches/loop/run.sh CORNER`, the same
script and deck as the sign-off bench; schematic against model; the bands from kcsim's search on each run's
own fit):

| | tt | ss | ff |
|---|---|---|---|
| band, V0 (transistor), V0 (model) | 7, 0.337575 V, 0.337027 V | 12, 0.292939 V, 0.292054 V | 4, 0.361965 V, 0.362230 V |
| start charge taken off the filter (largest node) | 0.314 mV | 0.586 mV | 0.445 mV |
| phase at R0, R1, R2 / step at R3 (transistor; model's R3) | -0.09, +0.03, +0.24 / 20.62 ps (20.70) | -0.11, -0.37, -0.62 / 19.15 ps (19.51) | +0.06, +2.85, +4.36 / 25.19 ps (20.96) |
| step_error_pct (linear loop) | 4.01% (16.38%) | 0.81% (14.57%) | 16.46% (31.73%) |
| locked, spe_mean, drift (last 20 of 40 cycles) | 1, 1.12 ps, 0.78 ps | 1, 5.13 ps, 1.48 ps | 1, 1.45 ps, 0.46 ps |

Before the two fixes, the same corners and bands at 40 cycles gave 21.7 / 10.7 / 22.1% (compared over 40
cycles); with the PFD fix alone 8.4 / 13.2 / 2.5% (the transistor series of before). At ff what was left
then was the pump's first pulse after the operating point (0.95 mV off lfa at R0, 0.05 mV at R1 and R2), which
the start charge of the logic's outputs used to offset; it was put down to kc_cp's floating dn nodes, and the
loop's own waveforms showed the up leg instead (below). The sign-off's own figures are CI's (README.md).

### The pump's start (the issue "Every transistor on the kit's one 20 nm gate", repair 5)

model_agreement at ff was 19.28% in CI's run of 53401e2 (limit 20%, the aim 10%): the phase less E Tvco stood
3.0, 5.0 and 5.8 ps behind the model's at R1, R2 and R3. The loop deck of that run with kc_cp's nodes saved
(scratch, docs/failures/loop-start-pump-nodes-op.md) showed the cause: at the operating point every logic output
is at 0 V, both up cascodes are off, and at -40 C the up leg's nodes us and ud sit at about 0 V (rshunt against
the off switch's leakage), where the running pump holds them at 0.56 and 0.48 V between pulses; the first up
pulse (R0) spent itself charging ud before its cascode conducted, and lfa fell 0.93 mV across R0 (0.12 to
0.17 mV at the later reset cycles). The dn leg started within 11 mV of its running level. The loop now starts
kc_cp's floating nodes (us, ud, nd, ns) at the open-loop twin's levels at R2 - R0 (the twin has run the pump
through R0 and R1), less the jump the logic's first outputs give them in the twin's first 0.4 ns, as the filter
is started less its own (benches/loop/deck.sh, pump_start_ic; make loop-start-test). No extra cycle or run: the
twin saves four more vectors. The same step, the same measure and limit; the model is unchanged.

`signoff sim signoff/kiloclock.toml loop --corner CORNER` (schematic against model; run here, 2026-12-22; the
commit named in each column; the figures before are CI's run of 53401e2, whose circuits these are):

| | tt | ss | ff |
|---|---|---|---|
| commit | 053df24 | 053df24 | d6d961a |
| the pump's nodes at the start: us, ud, nd, ns | 0.516, 0.510, 0.354, 0.199 V | 0.498, 0.527, 0.329, 0.255 V | 0.578, 0.583, 0.338, 0.158 V |
| phase at R0, R1, R2 / step at R3 (transistor; model's) | -0.06, +0.35, +0.91 / 21.36 ps (model 21.43; before -0.11, +0.12, +0.59 / 20.93) | +0.03, +0.20, +0.48 / 20.87 ps (model 20.69; before -0.10, -0.14, +0.00 / 20.27) | +0.02, +0.31, +0.83 / 21.46 ps (model 0.00, +0.37, +0.89 / 21.45; before +0.07, +3.38, +5.92 / 27.25) |
| step_error_pct (before) | 3.91% (3.44%) | 0.47% (1.82%) | **4.34%** (19.28%) |
| locked, spe_mean, drift | 1, 4.59 ps, -0.35 ps (before 4.67, -0.22) | 1, 1.75 ps, +0.03 ps (before 1.70, +0.03) | 1, 3.93 ps, -0.29 ps (before 3.64, -0.65) |
| loop deck: steps, Newton iterations; the bench's CPU (this machine) | 50,258, 205,606; 1043 s (before 50,206, 205,571; 1040 s on CI's host) | 47,247, 185,448; 1077 s (before 47,252, 185,523; 975 s on CI's host) | 71,243, 270,801; 1495 s (before 71,217, 270,566; 1386 s on CI's host) |

Every corner within the aim of 10% (tt 3.91, ss 0.47, ff 4.34%), the comparison unchanged. tt rose from 3.44 to
3.91%: its step at R3 is now 0.07 ps from the model's (0.50 before), and its later cycles sit a little further
from it. The loop deck's steps and iterations moved by under 0.1% (the twin saves four more vectors); the
bench's CPU moved with the host and its load (ss 1077 s here against 975 s in CI, tt 1043 against 1040 s), not
with the deck. The bench loop_sq (the same deck in the segmented quantizer's mode) takes the
same start and was not run here.

### CI's CPU with the flow

The issue "The logic's flow, the datasheet, and the rest" added the command bench flow (the logic through the
kit's stock OpenROAD flow, flow/README.md). CI's run of 7a788d0 (`bash .ci/run` on a clean clone, nothing
else running on the 8-core machine) took 4883 s (81.4 min) and 328.63 core-minutes, ended SIGNOFF PASS. In
it: the flow bench 33.6 core-minutes and 29.8 minutes of wall time (detailed routing 26.9 CPU-minutes; one
flow serves the bench's three runs, flow/run.sh, where the sign-off command would have run it once a
corner); the spec group 3858 s; the faults 714 s. The host was slow that day: each bench took about 1.8
times the CPU it took before on the same design (CPU-minutes at tt / ss / ff, from the benches' own
figures: model 9.9 / 9.9 / 13.6 against make wire2x's 5.4 / 4.5 / 7.1; oscillator 4.2 / 4.0 / 4.7 against
2.5 / 2.3 / 2.3; duty 1.9 / 1.8 / 1.9 against 0.9 / 1.0 / 1.1; pump 3.1 / 3.1 / 3.1 against 1.8 / 1.9 / 1.7),
and an earlier CI run of 6baf5f7 the same day, without the flow, took 62.0 min and 278.16 core-minutes
against 29.1 min and 140.01 for the same work at a745aae. At a745aae's speed the flow's 24 to 29
core-minutes (the helper's runs on a quieter machine) put CI at about 165 core-minutes: over the brief's
150 by the flow alone. Cut in this issue without moving a figure: the fit's DAC-against-voltage deck at ff
runs its final solver and step from the start (about 160 s of CPU a fit at ff, three such fits a run;
failure note "fit-dac-ff-cold-step", addendum), and the flow's duplicate pin access and three runs a
sign-off run. Not met: CI's 150 core-minutes and 45 minutes (signoff/pending, ci-cpu-budget).

### CI's CPU: work made once a corner, and cheaper block benches

(A record of the time: the sharing and the memo this section describes were removed in the issue "Sign-off as
the specification writes it", since the specification's notes rule them out; docs/failures/benches-shared-results.md.)

CI's run of 2ed1543 (75.8 min, 321.50 core-minutes) spent its CPU so (from the benches' own logs; bench wall
time where a bench is one ngspice run after another): loop 100 core-minutes over the three corners (presets
8.5, twin 2.5 and the loop 24 to 31 minutes a corner), compare 78 (its fit's step subset 3 to 4, then the same
presets, twin and loop as the loop bench, 20 cycles), flow 33, model 31, oscillator 12.6, pump 8.8, duty 5.3,
the faults about 53 (the model bench at three corners 31, the oscillator and pump benches at three corners 21);
build and `make test` about 4 (1.8 and 2.1 CPU-minutes on a clean clone the next day). The host's speed that
day: the same preset deck (loop bench, tt, pre_b) took 98 s of CPU in that run and 32 s alone on the machine
the next morning, 42 to 45 s each with eight copies side by side; so one CI run's CPU moves by up to three
times with the host's load, and the work itself had to shrink.

- **One transistor run a corner for the loop and compare benches.** They ran the same deck code from the same
  start (preset chain, snapshot, twin, the 20 ps step at R3): the compare bench's transient was the first
  two thirds of the loop bench's. Under the sign-off command the first of the two at a corner now makes the
  run, at the loop bench's length (30 cycles from R3), and the other takes it (benches/share.sh, a lock in
  the sign-off run's folder, keyed on the header, the leaf netlist less its comments, kc_analog, the logic
  library, the length and every KC_* setting); the compare bench compares the step's first 20 cycles as
  before. **The model's fit once a corner for the model and compare benches**: the compare bench's step
  subset is a subset of the full fit's keys, from the same decks (kcsim's step mode gave the same series,
  cmp, on CI's tt fits of 2ed1543). Checked by hand at tt in a sign-off-like folder (CI's header and cells
  files, the three benches started side by side): the loop bench's figures and the compare bench's
  step_error_pct 15.95998176, step_max_err_ps and the linear loop's figures equal CI's of 2ed1543 to every
  digit, the model bench's rows too; compare 7.5 CPU-minutes (it made the full fit), model 10 s, loop 22.
  The compare bench's tr_locked, tr_spe_mean_ps and tr_drift_ps (for the record) are now the loop bench's,
  over the last 20 of 30 cycles (before, over its own 20: not locked by the criterion, the step still
  settling). About 65 to 75 core-minutes a CI run at that run's speed.
- **The oscillator, pump and duty benches** run fewer time points for the same figures (benches/osc/
  window.sh, benches/pump/run.sh, benches/duty/run.sh, each with its figures before and after beside the
  setting): the oscillator's sweep 6 periods a band (1 dropped, 4 counted) and split as the model's fit runs
  it (42,918 -> 16,406 time points at tt; every row within 0.05%); the pump's 5 ps breakpoint comb ends
  150 ps after each reference edge and its falling-edge combs are narrower (2,015 -> 1,189 points a seed;
  spe_3sigma within 0.005 ps); the duty bench's runs 5 periods (566 -> 357 points a seed; duty within 0.01
  points). Both planted faults on these benches still fail their rows (range_high 4.6375 GHz at ss,
  spe_pump 55.69 ps at ss). About 23 core-minutes a CI run at that run's speed (estimated from the ratios).
- **The model's fit** writes 14 to 15% fewer time steps at every corner (benches/model/fit.sh and its
  README, each setting with its figures): the ring table's slots 3 periods, none dropped, 2 counted; the
  ring noise bench's bias points after 6 periods and a 4.5 ns free-running run; the PFD deck one settling
  period and no tail; the DAC decks' settling rows 0.8 ns; the comparator's coarse trim windows 7 levels.
  Time steps 116,411 -> 98,932 (tt), 116,790 -> 99,267 (ss), 164,612 -> 142,125 (ff); the model's rows moved
  by little (jitter at ss 1.5130 -> 1.5060 ps, cancellation at ss 10.269 -> 10.254 dB, cal_error at ff
  0.9133 -> 0.9095%; the fitted Kvco at lock +0.9% at tt, the main mover); the planted comparator fault
  still gives cal_error 17.2% at tt. About 9 core-minutes a CI run (the model bench and its fault run).
- Tried and dropped: 4.8 ps at ff for the loop (failure note "Loop bench: a 4 ps largest step stops the loop
  at ff", addendum).

CI's run of 55e4f9e with all of these (`bash .ci/run` on a clean clone; two single-thread flow runs of a
helper's experiments beside it for up to its first 28 minutes): SIGNOFF PASS, spec 20 of 20 in 1930 s, faults 4
of 4 in 342 s, wall 2541 s (42.4 min), 168.67 core-minutes, against 75.8 min and 321.50 for 2ed1543. Its
CPU by bench (CPU-minutes, from the benches' logs and ngspice's own times): the loop bench's transistor runs
about 72 (presets 12.7, twins 6.0, loop transients 56.0: tt 1025 s, ss 921 s, ff 1413 s at 3 ps), compare
under 1 (it took both shared pieces at every corner), flow 29.0, model 23.6 (its fits), oscillator 4.6, pump
5.0, duty 3.3; the faults' runs about 26 (the model at three corners 18.1); build and tests about 5. The same
preset deck (tt, pre_b) took 66 s there against 98 s in the run of 2ed1543: about a third less CPU for the same deck.
The loop figures equal those of 2ed1543's run to every digit; model_agreement moved with the fit (tt 15.96 ->
16.20%, ss 11.63 -> 11.71%, ff 17.76 -> 18.01%). Still over the brief's 150 core-minutes (signoff/pending,
ci-cpu-budget; failure note "CI over its CPU and wall budget once the logic's flow runs in it").

### CI's CPU: the planted comparator fault's fit from the memo

(A record of the time: the sharing and the memo this section describes were removed in the issue "Sign-off as
the specification writes it", since the specification's notes rule them out; docs/failures/benches-shared-results.md.)

The planted comparator fault (inputs swapped) reruns the model bench at three corners in a copy of the
project: in CI's run of 55e4f9e 18.1 core-minutes, the fit's 37 decks a corner all run again, although only
the comparator's three (cmp_coarse, cmp_fine, noise_cmp) read kc_cmp. The memo (benches/share.sh; the model
bench's README, "The memo") gives each ngspice deck of the fit a key (its text with every .include expanded,
the netlist cut to the subcircuits it reaches plus the lines outside subcircuits, the .spiceinit files with
the project's folder written @ROOT@, the compiled models by content, ngspice's version); a deck whose key was
run earlier in the same sign-off run takes that run's deck, log and outputs. Only under the sign-off command,
only for the fit; a deck that reads another file, has a relative include or an undefined subcircuit, or
redirects output always runs. tests/share covers the key (moved by a reached subcircuit, a global line, the
header, a nested include, an osdi file's content; not by an unreached subcircuit or the project's folder) and
the take and put (33 tests).

Checked: a sign-off run of a scratch configuration with the model bench and that fault alone (the fault's
three model benches took 34 of 37 decks each, 131 / 132 / 192 s of CPU against 446 / 443 / 603 s for the spec
group's; caught, cal_error 15.1 to 17.3%); by hand in sign-off-like folders at tt, a clean rerun in a fault's
folder took all 37 decks and printed the first run's rows to every digit.

CI's run of 6fab7d5 (`bash .ci/run` on a clean clone, nothing else running): SIGNOFF PASS, spec 20 of 20 in
1903 s, faults 4 of 4 in 264 s (342 and 532 s before), 915 tests passed, the datasheet holding its figures;
**wall 2415 s (40.2 min), 158.14 core-minutes** (168.67 for 55e4f9e). Its CPU by bench (CPU-minutes, from the
benches' logs and ngspice's own times): the loop bench's transistor runs about 73 (the loop transients tt
1069 s, ss 946 s, ff 1475 s; presets 9.6; twins 5.2), the flow 28.5, the model's fits 23.1 (tt 368 s, ss 383 s,
ff 637 s), the faults' runs about 17 (the comparator fault's three model benches 6.4: 121, 115 and 146 s; the
oscillator and pump benches at three corners about 9 together; the logic fault's rebuild about 1.8), the
oscillator, pump and duty benches about 12 (pump 4.3), build and tests about 5. Still over the brief's 150:
signoff/pending, ci-cpu-budget.

CI's run of the final code 1810f06 (the memo's take-run-put gathered into memo_run, behaviour the same; `bash
.ci/run` on a clean clone, nothing else running, an hour later): SIGNOFF PASS, spec 20 of 20 in 1742 s, faults 4
of 4 in 242 s, 915 tests passed, the datasheet holding its figures; **wall 2227 s (37.1 min), 145.71
core-minutes**: within both budgets this time, by 4.3 core-minutes. The same work ran faster: the loop
transients 895 / 831 / 1325 s (tt / ss / ff) against 1069 / 946 / 1475 s, the model's fits 375 / 377 / 533 s,
the comparator fault's three model benches 106 / 111 / 140 s, the flow 27.3 core-minutes.


### CI's CPU when no bench shares (the issue "Sign-off as the specification writes it")

The sharing and the memo are gone (docs/failures/benches-shared-results.md): the loop bench makes its own fit,
each planted fault's run simulates afresh, the flow runs once because all its rows name tt. CI's run of 3da37d6
(`bash .ci/run` on a clean clone, nothing else running on the 8-core machine): wall 2907 s (48.5 min), 178.98
core-minutes; CPU by bench (user + system, s, tt / ss / ff, from each bench's bench_cpu.txt that .ci/run now
lists): loop 1690 / 1523 / 2330, model 430 / 467 / 558, oscillator 63 / 61 / 72, pump 93 / 93 / 94, duty 49 / 46
/ 49; the flow 17.8 CPU-minutes; the faults' runs: the comparator fault's model benches 385 / 387 / 514, the pump
fault's pump benches 82 / 79 / 69, the layout fault's oscillator benches 69 / 67 / 61. The critical path is the
loop bench at ff: its fit 440 s under CI's load (196 s alone), the preset and twin 4.5 minutes, the 40 cycles 25
minutes (3 ps largest step), then the faults' 444 s. Not tried: ordering the benches so that the loop benches'
fits get the cores first (they share the machine's eight with nine fits at the start).

With the issue "The segmented tone-free quantizer as a second modulator mode" the fit runs every ngspice deck
through one pool of KC_FIT_JOBS tokens (4 unless set; 3 benches' worth before), its independent decks side by
side (the ring table's five voltages, the PFD's five decks, the five .noise decks) and its two longest chains
first; the loop bench's own fit takes 8 tokens under the sign-off command, so that among the fits that start
together the one its transient waits for gets the larger share of the machine (the same decks and files:
benches/model/README.md, "Side by side"). With two tokens on a loaded machine make model's wall fell from 356
to 310 s (tt) and from 477 to 377 s (ff); not yet measured in CI.
