# Fractional spurs as lines

The fractional-spur figures of the model (the issue "The segmented tone-free quantizer as a second modulator mode",
"Spurs as lines"): how a modulator's error becomes lines at the output, why the segmented quantizer's should not and
where in this loop it still does, how the model finds a line or bounds it, and the figures by mode, word and pump case.
Every figure here is an ESTIMATE of the model kcsim (model/README.md "Spurs as lines"), made from open-loop records of
the Verilated logic after a closed-loop cold start.

## The mechanism

**The MASH 1-1.** The divider's accumulated phase error is the running sum of the modulator's quantization noise,
E[n] = sum (m - N) = -(r2[n] - r2[n-1]) (logic/kc_mash11.sv): a first-order high-pass sequence within (-1, 1) VCO
period, deterministic, and periodic for every word (two 16-bit accumulators with a constant input; the requantizer's
dither changes the DAC's code, not m). The PFD and pump turn the edge's timing error pe = pe0 + Tvco E into charge:

    q(pe) = I_up (pe + tr) - I_dn tr   (pe >= 0),      I_up tr - I_dn (tr - pe)   (pe < 0)
          = Icp pe + (I_up - I_dn)/2 |pe| + (I_up - I_dn) tr/2 + ...

The reset overlap tr adds a constant; equal currents leave q linear in pe. An up/down mismatch adds a kink,
(I_up - I_dn)/2 |pe|, at pe = 0, and E's span of one VCO period (244 ps) against pe0 of a few ps puts the kink in the
middle of the pattern. |pe| is even in E and has every even power in it: it rectifies the pattern's slow envelope into
the band. At a word near an integer (16.002: FRAC 131, the pattern's beat at 131/65536 x 250 MHz = 499.7 kHz) E is a
slow ramp-like pattern at that beat, and the kink leaves a line at the beat and its harmonics, inside the loop's
bandwidth (about 5 MHz), where the loop passes it to the output unattenuated. The DAC cancels the linear part of the
charge (its code floor(63 E + u) a requantized copy of E, its charge -Icp Tvco E once calibrated), not the kink: so the
line stands with cancellation on and off. The DAC's own code-to-charge errors (its measured INL and the difference of
its sinking and sourcing tables, model/dac.h) are a second distortion of E, of every order.

**The segmented quantizer.** The reference dissertation's Chapter 2 (Section II, "Segmented Quantization"): K = 16
one-bit quantization blocks, block d adding s_d[n] to make its input even, so the quantization noise is
s[n] = sum 2^d s_d[n] and its running sum t[n] = sum 2^d t_d[n] is bounded (in this PLL, E = t / 2^16, within (-2, 2)
VCO periods, logic/kc_segq.sv). Section II shows that the simple block of its equation (59) gives an s and t free of
tones, but t^2 not (its Figure 14): a square-law distortion of the running sum is enough to make lines. Section III
gives sufficient conditions (Theorems 1 and 2) on the blocks' state and sequence transition matrices for s^p, p = 1 ..
h_s, and t^p, p = 1 .. h_t, to be free of tones: powers of the matrices acting on the vectors of state (and sequence)
powers converge exponentially to constant vectors, so the periodograms of s^p and t^p stay bounded as the record grows.
Section IV gives matrices (its equations 115 and 117, the ones in the logic) that meet them for h_t = 3 and h_s = 5.
Since the running sum E is the very signal that the pump's and the DAC's nonlinearity distort, a distortion that is a
power series of E of order 3 or less leaves no line (and of s up to order 5).

**Where the guarantee stops.** The theory covers memoryless distortion by a truncated power series (Section II.A:
"can be represented by a memory-less, truncated power series"). The pump's kink is not one: (I_up - I_dn)/2 |pe| has
every even order, and E's span of (-2, 2) VCO periods puts pe on both sides of zero at nearly every other edge. The
DAC's INL table is a distortion of E/2 of arbitrary order as well. Both are in the model, and both make lines with the
segmented quantizer too, at the words near an integer where the MASH's are largest. Development runs that take each
out in turn (a copy of model/openloop.cpp: the DAC's table replaced by its mean line, and a constant charge of
-Icp x 700 ps a period that holds pe0 at about +700 ps so that pe never crosses zero; tt fit, 2^20 periods, 2^19-period
segments, the logic of the first segmented-quantizer commit c9324c3 with its 4-stage pipeline; not kept) at 16.002
and 16.01, the largest line in dBc (a / b):

| case | SQ nominal | SQ 3sigma | MASH nominal | MASH 3sigma |
|---|---|---|---|---|
| as modelled | -54.5 / -50.6 | -38.9 / -37.2 | -47.1 / -45.9 | -31.5 / -30.2 |
| pe one-sided (no kink) | -54.1 / -53.6 | -54.3 / -54.0 | -52.1 / -51.1 | -52.1 / -51.1 |
| DAC linear (kink kept) | -65.2 (1.69 MHz) / -59.8 | -40.1 / -38.2 | -53.6 / -52.3 | -32.2 / -30.9 |
| both | -65.2 (1.69 MHz) / -69.3 (7.7 MHz) | -68.3 (13.3 MHz) / -96.9 | -73.3 / bound -70.2 | -73.0 / -77.2 |

With the kink and the DAC's INL both gone the segmented quantizer has no line at the word's beat (its largest lines
lie at -65 dBc and below, elsewhere, near its bound); with either left in, it has. The 3-sigma case is set by the kink
(-38.9 as modelled, -54.3 without it), the nominal case by the DAC's INL. So in this loop the segmented quantizer
takes about 7 dB off the MASH's worst spur, not the 30 dB the tone-free property promises: that needs pe kept on one
side of the PFD's zero over the whole of E's span (an offset of more than 2 VCO periods, about 500 ps, by a constant
pump or DAC current, at the cost of pump noise duty and the reference spur), and a DAC whose code-to-charge errors are
small enough or of low order. These are design questions for the loop, not settled here.

**The 3-sigma case against the seeds' own slopes.** The case takes the whole offset shift of the pump bench's worst
seed as up/down current mismatch (benches/model/spur_shift.sh). The seeds' decks measure the charge a period at -20, 0
and +20 ps, so each seed's two slopes, dn over -20..0 and up over 0..+20 ps, give the mismatch that makes the kink
itself, whatever part of the offset is the PFD's own skew. From the seed waveforms of the pump bench in CI's run of
1f3ead5 (`kcmeas charge` a period at a time, by hand, 2026-12-21; schematic, 20 seeds; (up - dn) / mean):

| corner | mean | sigma | abs(mean) + 3 sigma | worst seed | the case's current mismatch (shift / reset) |
|---|---|---|---|---|---|
| tt | -1.41% | 1.98% | 7.34% | seed 8, -4.92% | 7.2% (3.389 / 47.0 ps) |
| ss | +0.97% | 1.24% | 4.70% | seed 12, +3.23% | 7.7% (5.123 / 66.8 ps) |
| ff | +2.86% | 3.22% | 12.51% | seed 5, +8.33% | 8.6% (2.971 / 34.5 ps) |

So the case is near the seeds' 3-sigma slope mismatch at tt, above it at ss, and at ff near the worst seed's but
below the seeds' |mean| + 3 sigma; the seed with the largest offset (seed 10 at tt and ss) has a slope mismatch of
-2.3% and +0.4%, most of its offset being the PFD's skew. The figures are taken as the case gives them (the issue's
"its worst seed"); at ff a case of 12.5% would raise the 3-sigma lines by about 3 dB (the lines scale with the kink).

**What an offset would need in this loop.** Keeping pe on one side of zero over E's span of (-2, 2) VCO periods
needs an operating point beyond 2 VCO periods, for instance a current gated with the DAC's pulse (4 VCO periods in
this mode, so that the offset scales with Tvco: about 0.6 Icp for 2.4 VCO periods, steered with csel into the half
that takes that edge's charge, so that the calibration's two halves still balance a period at a time). Three parts of
the loop as built stand in its way, found in reading them for this (not built): the lock detector's phase window
(kc_lockdet: the divider's rising edge within [t_ref - 4 Tvco, t_ref + Tref/2 - 4 Tvco)), which pe0 - E Tvco, down
to -4.4 Tvco, leaves; the DAC's pulse, which must end before the comparator samples the halves at the reference's
falling edge (pe0 + E Tvco + 4 Tvco: 1.125 ns after the reference at 3.2 GHz on the dn side, 2.6 ns on the up side,
past the 2 ns sample); and the pump's noise duty (pulses of 0.4 to 4.4 VCO periods in place of the reset overlap).
The model's development runs above say what it would buy: -54.3 dBc at 3 sigma with the DAC as it is, not the
stretch's -60 (the DAC's INL).

## How a figure is made

model/openloop.h, model/README.md "Spurs as lines". After a cold start (40 us closed loop: band search, lock and the
gain calibration at a 5% DAC gain mismatch) the same Verilated kc_logic runs on with only its divider clock stepped
for 2^21 periods (the reference domain frozen, the trim and offset as calibrated); each period's m, d, sgn, csel and
w4 give E[n] = sum (m - word), anchored so that csel = (E >= 0) and every code checked against it. The pump's charge
comes from pe[n] = pe0 + Tvco (E[n] - mean E) through the PFD and pump above (the fit's currents and reset overlap),
pe0 solved so that the mean charge with the DAC's is zero; the DAC's from the codes (2 VCO periods, 4 with w4). The
modulator path's phase spectrum as the noise estimate takes it: S_phi = (2 pi f0)^2 S_t |G|^2, t = q_err / Icp, Welch
(Hann, 2^20-period segments: 238 Hz bins, 3 segments, 50% overlap).

The line search: the floor F_k at bin k is the median of bins k-32 .. k+32 without k-4 .. k+4; bin k is a line when it
is the largest within +-3 bins and more than 10 dB over F_k; its level 10 log10(P / 2) dBc, P the sum of (S - F_k) over
k-3 .. k+3 times the bin. The bound is the smallest line the search reports at its worst place: halfway between two
bins the Hann window puts 0.7205 of a line (1.42 dB of scalloping loss) into the peak bin over its 1.5-bin noise
bandwidth, so a line is found once P > 9 x 1.5 / 0.7205 x F_k x bin = 18.74 F_k bin, and the bound is the largest of
these over 10 kHz .. 125 MHz: no line above it stands there. A case's figure is the largest line where one is found,
else the bound; the set's figure (frac_spur_dbc, frac_spur_sq_dbc) is the largest over the words and both pump cases,
printed with its word, frequency, pump case and whether it is a line.

Checked against the closed loop at one word (tests/model/test_spur.cpp): at 16.4 (tt fit, 5% mismatch, calibration
on, nominal pump) over the noise run's 131072 periods and 32768-period segments, the open loop's modulator-path phase
variance lies within +0.05 dB of the closed loop's, and its level by decade -0.55, +0.11 and -0.41 dB from 10 kHz,
100 kHz and 1 MHz, -4.0 dB from 10 MHz (where the path lies 15 dB under its in-band level).

**The pump cases.** Nominal: the fit's up and down currents at the lock voltage. 3sigma: the same mean current with
I_dn / I_up set so that the static phase offset tr (I_dn - I_up) / I_up moves by the pump bench's worst seed against
its nominal deck (benches/model/spur_shift.sh; `make pump-mc`, seeds 1..20 of delvtrand, 2026-12-21): +3.389 ps at tt
(seed 10: 7.2% up/down mismatch over tr = 47.4 ps), +5.123 ps at ss, -2.971 ps at ff. The seed's whole offset is taken
as current mismatch, though part of it is the PFD's own skew (a shift that folds nothing); a cross-check from the same
seed decks' charges at -20, 0 and +20 ps (the slopes on each side of zero, kcmeas windows; tt) gives an up/down slope
mismatch of mean -1.41% and sample sigma 1.98% over the 20 seeds, |mean| + 3 sigma = 7.4%: the case is of the size a
3-sigma part has.

## Figures

Run: `make spurs CORNER=tt` at commit cc3a349 (2026-12-21 06:19-06:32 UTC, the committed fit
tests/cases/model/fit_tt.txt, 5% DAC gain mismatch, calibration on, 2^21-period records in 2^20-period segments,
KC_SPUR_JOBS=2): the set's CPU 1494.6 s (user + system, 2 processes, 785 s wall); with the plot's runs 1507.2 s. The model bench ran the cancellation-on half (its rows frac_spur_dbc and frac_spur_sq_dbc) until the
issue "A sign-off that fits its time": alone in one process
(kcsim --spur-set with both modes, cancellation on, both pump cases; 2026-12-21 06:49-07:01 UTC) it took 638.4 s user +
36.3 s system = 11.2 CPU-minutes at tt, 676 s wall, the same two figures; in the bench it was split over KC_MODEL_JOBS
processes (the whole model bench at tt on the committed fit, KC_MODEL_JOBS=2: kcsim 834.0 CPU-s). Those rows are the
bench spurs' now, with a set that finds the same worst for less ("The sign-off's set", below). The tables and plots of
this section are of the run above (the committed fit, commit cc3a349); the full sets on this issue's fits at every
corner are in "The sign-off's set" and docs/spurs-full.md.

| mode | cancellation | pump | the worst over the 64 words | the largest bound | cases whose figure is a line |
|---|---|---|---|---|---|
| MASH 1-1 | on | nominal | -45.89 dBc, a line at 2.499 MHz, word 16.01 (FRAC 655) | -73.06 dBc | 58 of 64 |
| MASH 1-1 | on | 3sigma | -30.19 dBc, a line at 2.499 MHz, word 16.01 (FRAC 655) | -72.28 dBc | 64 of 64 |
| MASH 1-1 | off | nominal | -17.25 dBc, a line at 15.62 MHz, word 17.125 (FRAC 8192) | -340.53 dBc | 64 of 64 |
| MASH 1-1 | off | 3sigma | -17.26 dBc, a line at 15.62 MHz, word 17.125 (FRAC 8192) | -340.82 dBc | 64 of 64 |
| segmented quantizer | on | nominal | -51.57 dBc, a line at 499.7 kHz, word 16.002 (FRAC 131) | -65.11 dBc | 26 of 64 |
| segmented quantizer | on | 3sigma | -37.78 dBc, a line at 2.499 MHz, word 16.01 (FRAC 655) | -62.65 dBc | 36 of 64 |
| segmented quantizer | off | nominal | -31.08 dBc, a bound, set at 2.017 MHz, word 16.66667 (FRAC 43691) | -31.08 dBc | 0 of 64 |
| segmented quantizer | off | 3sigma | -31.09 dBc, a bound, set at 1.92 MHz, word 13.001 (FRAC 66) | -31.09 dBc | 0 of 64 |

At tt the worst of each mode is a line at a near-integer word, inside the loop's bandwidth, set by the 3-sigma pump:
the MASH 1-1 -30.19 dBc at 2.499 MHz (16.01; nominal pump -45.89 dBc, the same word), the segmented quantizer -37.78 dBc
at 2.499 MHz (16.01; nominal -51.57 dBc at 499.7 kHz, 16.002). The rows' limits (frac_spur at most -40 dBc, a stretch
row; frac_spur_sq at most -50 dBc, frac_spur_sq_stretch -60 dBc) are not met on this figure: the mechanism above
says why (the pump's kink and the DAC's INL, which the segmented quantizer's guarantee does not cover). With
cancellation off the MASH's lines reach -17.3 dBc (17.125: its pattern's line at 15.6 MHz, outside the band but
large), and its spectrum is a pure comb (no dither on m: the floor between the lines is numerical, the bound
about -340 dBc); the segmented quantizer with cancellation off shows no line above its floor (its bound -31 dBc: the
whole white running sum, uncancelled, in band).

![Largest spur by word](plots/spurs.png)

![Phase noise of the modulator path with its lines](plots/spurs_pn.png)

docs/plots/spurs.png: the figure of each word and pump case, cancellation on, both modes (a filled point a line, an
open one a bound); docs/plots/spurs_pn.png: the modulator path's L(f) at 16.01 (the segmented quantizer's worst word)
in both modes and pump cases, with the 8 largest lines of each case marked at their level in dBc. Both drawn by
scripts/spurs.sh from the run above.

The figures by word (build/spurs/tt/table.md of the run above):

| mash: word | FRAC | on, nominal | on, 3sigma | off, nominal | off, 3sigma |
|---|---|---|---|---|---|
| 12.999 | 65470 | -54.0 L 251.8 kHz | -32.5 L 251.8 kHz | -49.5 L 10.34 MHz | -33.1 L 251.8 kHz |
| 13.999 | 65470 | -53.9 L 251.8 kHz | -32.4 L 251.8 kHz | -49.3 L 10.34 MHz | -33.1 L 251.8 kHz |
| 14.99 | 64881 | -51.5 L 2.499 MHz | -31.0 L 2.499 MHz | -51.5 L 9.108 MHz | -31.8 L 2.499 MHz |
| 15.99 | 64881 | -51.0 L 2.499 MHz | -30.9 L 2.499 MHz | -51.5 L 9.108 MHz | -31.8 L 2.499 MHz |
| 16.002 | 131 | -47.1 L 499.7 kHz | -31.5 L 499.7 kHz | -53.0 L 9.214 MHz | -32.2 L 499.7 kHz |
| 16.01 | 655 | -45.9 L 2.499 MHz | -30.2 L 2.499 MHz | -52.3 L 2.499 MHz | -30.9 L 2.499 MHz |
| 16.998 | 65405 | -52.0 L 499.7 kHz | -32.1 L 499.7 kHz | -51.9 L 9.214 MHz | -33.1 L 499.7 kHz |
| 17.001 | 66 | -52.3 L 251.8 kHz | -32.3 L 251.8 kHz | -48.8 L 10.34 MHz | -33.2 L 251.8 kHz |
| 18.001 | 66 | -56.1 L 251.8 kHz | -32.7 L 251.8 kHz | -48.7 L 10.34 MHz | -32.9 L 251.8 kHz |
| 19.199 | 13042 | -70.7 L 1.244 MHz | -58.8 L 49.75 MHz | -49.4 L 10.32 MHz | -49.4 L 10.32 MHz |
| 13.33333 | 21845 | -70.2 L 5.035 MHz | -64.3 L 4.333 MHz | -51.9 L 11.59 MHz | -51.9 L 11.59 MHz |
| 13.75 | 49152 | -72.6 L 31.25 MHz | -52.6 L 31.25 MHz | -28.9 L 31.25 MHz | -28.9 L 31.25 MHz |
| 14.125 | 8192 | -56.0 L 15.62 MHz | -49.1 L 31.25 MHz | -17.8 L 15.62 MHz | -17.8 L 15.62 MHz |
| 14.5 | 32768 | -75.0 B 3.697 MHz | -70.1 L 125 MHz | -26.2 L 62.5 MHz | -26.2 L 62.5 MHz |
| 14.875 | 57344 | -63.5 L 15.62 MHz | -43.1 L 15.62 MHz | -29.2 L 46.88 MHz | -29.2 L 46.88 MHz |
| 15.25 | 16384 | -58.7 L 31.25 MHz | -59.9 L 31.25 MHz | -20.2 L 31.25 MHz | -20.2 L 31.25 MHz |
| 15.75 | 49152 | -71.9 L 31.25 MHz | -52.2 L 31.25 MHz | -28.6 L 31.25 MHz | -28.6 L 31.25 MHz |
| 16.125 | 8192 | -65.0 L 31.25 MHz | -49.5 L 31.25 MHz | -19.1 L 15.62 MHz | -19.1 L 15.62 MHz |
| 16.33333 | 21845 | -70.0 L 5.035 MHz | -64.1 L 4.333 MHz | -51.2 L 11.59 MHz | -51.2 L 11.59 MHz |
| 16.501 | 32834 | -60.7 L 503.5 kHz | -43.3 L 503.5 kHz | -50.6 L 9.495 MHz | -44.8 L 503.5 kHz |
| 16.75 | 49152 | -66.2 L 31.25 MHz | -52.4 L 31.25 MHz | -28.8 L 31.25 MHz | -28.8 L 31.25 MHz |
| 17.125 | 8192 | -55.9 L 15.62 MHz | -48.5 L 31.25 MHz | -17.2 L 15.62 MHz | -17.3 L 15.62 MHz |
| 18.25 | 16384 | -59.4 L 31.25 MHz | -60.4 L 62.5 MHz | -20.3 L 31.25 MHz | -20.3 L 31.25 MHz |
| 19.125 | 8192 | -55.2 L 15.62 MHz | -48.9 L 31.25 MHz | -17.3 L 15.62 MHz | -17.4 L 15.62 MHz |
| 12.9 | 58982 | -68.5 L 25 MHz | -47.9 L 25 MHz | -49.8 L 12.36 MHz | -48.7 L 25 MHz |
| 13.2 | 13107 | -73.6 L 4.196 MHz | -59.1 L 50 MHz | -51.9 L 10.69 MHz | -51.9 L 10.69 MHz |
| 14.2 | 13107 | -73.5 L 4.196 MHz | -58.9 L 50 MHz | -51.7 L 10.69 MHz | -51.7 L 10.69 MHz |
| 15.2 | 13107 | -73.6 L 4.196 MHz | -58.5 L 50 MHz | -51.3 L 10.69 MHz | -51.3 L 10.69 MHz |
| 16.1 | 6554 | -67.7 L 25 MHz | -47.0 L 25 MHz | -48.7 L 12.36 MHz | -47.7 L 25 MHz |
| 16.4 | 26214 | -73.0 L 2.197 MHz | -61.3 L 4.36 MHz | -49.0 L 10.95 MHz | -49.0 L 10.95 MHz |
| 17.2 | 13107 | -73.4 L 4.196 MHz | -58.3 L 50 MHz | -51.2 L 10.69 MHz | -51.2 L 10.69 MHz |
| 18.9 | 58982 | -68.3 L 25 MHz | -48.5 L 25 MHz | -50.5 L 12.36 MHz | -49.6 L 25 MHz |
| 13.001 | 66 | -53.9 L 251.8 kHz | -32.4 L 251.8 kHz | -49.4 L 10.34 MHz | -33.1 L 251.8 kHz |
| 14.001 | 66 | -53.7 L 251.8 kHz | -32.4 L 251.8 kHz | -49.2 L 10.34 MHz | -33.1 L 251.8 kHz |
| 15.01 | 655 | -51.7 L 2.499 MHz | -31.0 L 2.499 MHz | -51.4 L 9.108 MHz | -31.8 L 2.499 MHz |
| 16.001 | 66 | -52.8 L 251.8 kHz | -32.3 L 251.8 kHz | -48.8 L 10.34 MHz | -33.2 L 251.8 kHz |
| 16.004 | 262 | -46.7 L 999.5 kHz | -30.9 L 999.5 kHz | -49.7 L 9.441 MHz | -31.6 L 999.5 kHz |
| 16.99 | 64881 | -50.7 L 2.499 MHz | -30.9 L 2.499 MHz | -51.5 L 9.108 MHz | -31.8 L 2.499 MHz |
| 16.999 | 65470 | -52.4 L 251.8 kHz | -32.3 L 251.8 kHz | -48.9 L 10.34 MHz | -33.2 L 251.8 kHz |
| 17.999 | 65470 | -56.2 L 251.8 kHz | -32.7 L 251.8 kHz | -48.8 L 10.34 MHz | -33.0 L 251.8 kHz |
| 19.001 | 66 | -55.8 L 251.8 kHz | -32.6 L 251.8 kHz | -48.6 L 10.34 MHz | -33.0 L 251.8 kHz |
| 13.25 | 16384 | -59.1 L 31.25 MHz | -60.2 L 31.25 MHz | -20.7 L 31.25 MHz | -20.8 L 31.25 MHz |
| 13.5 | 32768 | -75.0 B 3.697 MHz | -70.3 L 125 MHz | -26.4 L 62.5 MHz | -26.4 L 62.5 MHz |
| 14.0625 | 4096 | -61.0 L 15.62 MHz | -39.3 L 15.62 MHz | -21.0 L 7.812 MHz | -21.0 L 7.812 MHz |
| 14.25 | 16384 | -59.0 L 31.25 MHz | -60.1 L 31.25 MHz | -20.6 L 31.25 MHz | -20.6 L 31.25 MHz |
| 14.66667 | 43691 | -69.9 L 3.22 MHz | -64.1 L 4.333 MHz | -52.4 L 11.59 MHz | -52.4 L 11.59 MHz |
| 15.0039062 | 256 | -52.2 L 976.6 kHz | -31.5 L 976.6 kHz | -33.6 L 14.16 MHz | -32.4 L 976.6 kHz |
| 15.5 | 32768 | -75.0 B 3.697 MHz | -69.8 L 125 MHz | -25.8 L 62.5 MHz | -25.8 L 62.5 MHz |
| 16.0625 | 4096 | -55.2 L 15.62 MHz | -39.6 L 15.62 MHz | -21.9 L 7.812 MHz | -21.9 L 7.812 MHz |
| 16.25 | 16384 | -58.8 L 31.25 MHz | -60.1 L 31.25 MHz | -20.1 L 31.25 MHz | -20.1 L 31.25 MHz |
| 16.5 | 32768 | -75.0 B 3.179 MHz | -71.1 L 125 MHz | -27.6 L 62.5 MHz | -27.6 L 62.5 MHz |
| 16.66667 | 43691 | -69.9 L 3.22 MHz | -64.2 L 4.333 MHz | -52.7 L 11.59 MHz | -52.8 L 11.59 MHz |
| 16.875 | 57344 | -63.1 L 15.62 MHz | -43.2 L 15.62 MHz | -29.3 L 46.88 MHz | -29.3 L 46.88 MHz |
| 17.5 | 32768 | -74.9 B 4.552 MHz | -69.4 L 125 MHz | -25.6 L 62.5 MHz | -25.6 L 62.5 MHz |
| 18.5 | 32768 | -74.9 B 4.552 MHz | -69.4 L 125 MHz | -25.7 L 62.5 MHz | -25.7 L 62.5 MHz |
| 12.8 | 52429 | -72.4 L 11.44 kHz | -59.5 L 50 MHz | -52.5 L 10.69 MHz | -52.5 L 10.69 MHz |
| 13.1 | 6554 | -69.6 L 25 MHz | -47.7 L 25 MHz | -49.4 L 12.36 MHz | -48.2 L 25 MHz |
| 13.9 | 58982 | -68.3 L 25 MHz | -47.7 L 25 MHz | -49.5 L 12.36 MHz | -48.4 L 25 MHz |
| 15.1 | 6554 | -68.3 L 25 MHz | -47.1 L 25 MHz | -48.8 L 12.36 MHz | -47.7 L 25 MHz |
| 15.4 | 26214 | -72.1 L 2.014 MHz | -60.9 L 4.36 MHz | -49.3 L 10.95 MHz | -49.3 L 10.95 MHz |
| 16.2 | 13107 | -73.5 L 4.196 MHz | -58.4 L 50 MHz | -51.2 L 10.69 MHz | -51.2 L 10.69 MHz |
| 16.9 | 58982 | -67.0 L 25 MHz | -47.3 L 25 MHz | -49.2 L 12.36 MHz | -48.2 L 25 MHz |
| 18.2 | 13107 | -73.3 L 4.196 MHz | -58.5 L 50 MHz | -51.5 L 10.69 MHz | -51.5 L 10.69 MHz |
| 19.1 | 6554 | -67.5 L 25 MHz | -47.9 L 25 MHz | -49.8 L 12.36 MHz | -48.9 L 25 MHz |

| sq: word | FRAC | on, nominal | on, 3sigma | off, nominal | off, 3sigma |
|---|---|---|---|---|---|
| 12.999 | 65470 | -56.5 L 251.8 kHz | -39.4 L 251.8 kHz | -31.3 B 3.696 MHz | -31.3 B 3.696 MHz |
| 13.999 | 65470 | -56.4 L 251.8 kHz | -39.3 L 251.8 kHz | -31.3 B 3.696 MHz | -31.3 B 3.696 MHz |
| 14.99 | 64881 | -54.4 L 2.499 MHz | -37.9 L 2.499 MHz | -31.5 B 1.929 MHz | -31.6 B 1.929 MHz |
| 15.99 | 64881 | -54.1 L 2.499 MHz | -37.9 L 2.499 MHz | -31.3 B 1.929 MHz | -31.4 B 1.929 MHz |
| 16.002 | 131 | -51.6 L 499.7 kHz | -38.3 L 499.7 kHz | -31.3 B 2.607 MHz | -31.2 B 2.607 MHz |
| 16.01 | 655 | -53.6 L 2.499 MHz | -37.8 L 2.499 MHz | -31.4 B 2.312 MHz | -31.4 B 3.348 MHz |
| 16.998 | 65405 | -55.2 L 499.7 kHz | -39.0 L 499.7 kHz | -31.4 B 1.592 MHz | -31.4 B 1.592 MHz |
| 17.001 | 66 | -55.5 L 251.8 kHz | -39.3 L 251.8 kHz | -31.2 B 1.92 MHz | -31.2 B 1.92 MHz |
| 18.001 | 66 | -55.3 L 251.8 kHz | -39.2 L 251.8 kHz | -31.2 B 1.92 MHz | -31.2 B 1.92 MHz |
| 19.199 | 13042 | -65.4 B 2.388 MHz | -63.2 B 2.975 MHz | -31.4 B 2.418 MHz | -31.4 B 2.418 MHz |
| 13.33333 | 21845 | -65.6 B 2.975 MHz | -63.1 B 2.801 MHz | -31.3 B 2.537 MHz | -31.3 B 2.537 MHz |
| 13.75 | 49152 | -65.9 B 2.054 MHz | -63.2 B 1.889 MHz | -31.5 B 1.387 MHz | -31.5 B 1.387 MHz |
| 14.125 | 8192 | -65.9 B 3.342 MHz | -57.9 L 31.25 MHz | -31.6 B 1.92 MHz | -31.5 B 1.92 MHz |
| 14.5 | 32768 | -65.8 B 4.066 MHz | -63.1 B 3.757 MHz | -31.3 B 2.608 MHz | -31.4 B 2.608 MHz |
| 14.875 | 57344 | -65.8 B 2.153 MHz | -57.6 L 31.25 MHz | -31.4 B 1.93 MHz | -31.4 B 1.93 MHz |
| 15.25 | 16384 | -65.6 B 2.643 MHz | -63.2 B 1.867 MHz | -31.3 B 2.42 MHz | -31.3 B 2.42 MHz |
| 15.75 | 49152 | -66.0 B 2.054 MHz | -63.2 B 1.889 MHz | -31.5 B 1.387 MHz | -31.5 B 1.387 MHz |
| 16.125 | 8192 | -65.6 B 3.342 MHz | -57.3 L 31.25 MHz | -31.6 B 3.224 MHz | -31.5 B 1.92 MHz |
| 16.33333 | 21845 | -65.6 B 2.975 MHz | -63.2 B 2.801 MHz | -31.4 B 2.537 MHz | -31.4 B 2.537 MHz |
| 16.501 | 32834 | -59.1 L 503.5 kHz | -50.2 L 503.5 kHz | -31.2 B 1.904 MHz | -31.3 B 1.904 MHz |
| 16.75 | 49152 | -66.0 B 2.054 MHz | -63.2 B 1.889 MHz | -31.5 B 1.387 MHz | -31.5 B 1.387 MHz |
| 17.125 | 8192 | -65.9 B 3.342 MHz | -57.3 L 31.25 MHz | -31.6 B 3.224 MHz | -31.5 B 1.92 MHz |
| 18.25 | 16384 | -65.9 B 3.379 MHz | -63.2 B 1.867 MHz | -31.3 B 2.42 MHz | -31.3 B 2.42 MHz |
| 19.125 | 8192 | -66.2 B 3.294 MHz | -58.2 L 31.25 MHz | -31.5 B 1.92 MHz | -31.4 B 1.92 MHz |
| 12.9 | 58982 | -65.2 B 3.088 MHz | -54.9 L 25 MHz | -31.4 B 3.262 MHz | -31.4 B 3.262 MHz |
| 13.2 | 13107 | -65.4 B 3.832 MHz | -62.7 B 4.036 MHz | -31.2 B 3.56 MHz | -31.2 B 3.56 MHz |
| 14.2 | 13107 | -65.4 B 3.832 MHz | -62.7 B 4.036 MHz | -31.2 B 3.56 MHz | -31.2 B 3.56 MHz |
| 15.2 | 13107 | -65.5 B 3.832 MHz | -62.7 B 4.036 MHz | -31.2 B 3.56 MHz | -31.2 B 3.56 MHz |
| 16.1 | 6554 | -67.2 L 2.228 MHz | -53.9 L 25 MHz | -31.4 B 3.103 MHz | -31.4 B 3.103 MHz |
| 16.4 | 26214 | -65.6 B 1.947 MHz | -63.3 B 4.034 MHz | -31.3 B 3.261 MHz | -31.3 B 3.261 MHz |
| 17.2 | 13107 | -65.6 B 3.832 MHz | -62.6 B 4.036 MHz | -31.2 B 3.56 MHz | -31.2 B 3.56 MHz |
| 18.9 | 58982 | -65.2 B 3.088 MHz | -54.0 L 25 MHz | -31.4 B 3.262 MHz | -31.4 B 3.262 MHz |
| 13.001 | 66 | -56.3 L 251.8 kHz | -39.4 L 251.8 kHz | -31.1 B 1.92 MHz | -31.1 B 1.92 MHz |
| 14.001 | 66 | -56.3 L 251.8 kHz | -39.4 L 251.8 kHz | -31.1 B 1.92 MHz | -31.1 B 1.92 MHz |
| 15.01 | 655 | -53.9 L 2.499 MHz | -37.8 L 2.499 MHz | -31.3 B 2.312 MHz | -31.4 B 3.348 MHz |
| 16.001 | 66 | -55.8 L 251.8 kHz | -39.3 L 251.8 kHz | -31.2 B 1.92 MHz | -31.2 B 1.92 MHz |
| 16.004 | 262 | -55.2 L 999.5 kHz | -38.7 L 999.5 kHz | -31.4 B 2.095 MHz | -31.5 B 2.504 MHz |
| 16.99 | 64881 | -53.9 L 2.499 MHz | -37.8 L 2.499 MHz | -31.5 B 1.929 MHz | -31.6 B 1.929 MHz |
| 16.999 | 65470 | -55.6 L 251.8 kHz | -39.2 L 251.8 kHz | -31.3 B 3.696 MHz | -31.3 B 3.696 MHz |
| 17.999 | 65470 | -57.6 L 251.8 kHz | -39.6 L 251.8 kHz | -31.2 B 3.696 MHz | -31.3 B 3.696 MHz |
| 19.001 | 66 | -57.2 L 251.8 kHz | -39.6 L 251.8 kHz | -31.2 B 1.92 MHz | -31.2 B 1.92 MHz |
| 13.25 | 16384 | -65.4 B 2.643 MHz | -63.2 B 1.867 MHz | -31.2 B 2.42 MHz | -31.3 B 2.42 MHz |
| 13.5 | 32768 | -65.8 B 1.669 MHz | -63.1 B 2.155 MHz | -31.3 B 2.608 MHz | -31.4 B 2.608 MHz |
| 14.0625 | 4096 | -64.6 L 15.62 MHz | -47.6 L 15.62 MHz | -31.5 B 1.928 MHz | -31.5 B 1.928 MHz |
| 14.25 | 16384 | -67.7 B 2.573 MHz | -64.0 B 2.837 MHz | -31.3 B 2.42 MHz | -31.3 B 2.42 MHz |
| 14.66667 | 43691 | -65.5 B 2.666 MHz | -63.4 B 3.5 MHz | -31.2 B 2.017 MHz | -31.3 B 2.017 MHz |
| 15.0039062 | 256 | -54.1 L 976.6 kHz | -38.4 L 976.6 kHz | -31.2 B 3.501 MHz | -31.2 B 3.501 MHz |
| 15.5 | 32768 | -65.3 B 2.924 MHz | -62.8 B 3.757 MHz | -31.4 B 2.608 MHz | -31.4 B 2.608 MHz |
| 16.0625 | 4096 | -61.7 L 15.62 MHz | -48.1 L 15.62 MHz | -31.3 B 1.928 MHz | -31.4 B 1.928 MHz |
| 16.25 | 16384 | -67.6 B 2.573 MHz | -64.0 B 4.369 MHz | -31.3 B 2.42 MHz | -31.3 B 2.42 MHz |
| 16.5 | 32768 | -65.8 B 4.066 MHz | -63.1 B 3.757 MHz | -31.4 B 2.608 MHz | -31.4 B 2.608 MHz |
| 16.66667 | 43691 | -65.5 L 1.541 MHz | -63.5 B 2.667 MHz | -31.1 B 2.017 MHz | -31.2 B 2.017 MHz |
| 16.875 | 57344 | -65.8 B 2.666 MHz | -57.7 L 31.25 MHz | -31.4 B 1.93 MHz | -31.4 B 1.93 MHz |
| 17.5 | 32768 | -65.9 B 4.066 MHz | -63.2 B 3.757 MHz | -31.4 B 2.608 MHz | -31.4 B 2.608 MHz |
| 18.5 | 32768 | -65.9 B 4.066 MHz | -63.2 B 3.757 MHz | -31.4 B 2.608 MHz | -31.4 B 2.608 MHz |
| 12.8 | 52429 | -65.8 B 1.974 MHz | -63.0 B 1.351 MHz | -31.1 B 2.199 MHz | -31.1 B 2.199 MHz |
| 13.1 | 6554 | -65.4 B 1.275 MHz | -54.7 L 25 MHz | -31.4 B 3.103 MHz | -31.4 B 3.103 MHz |
| 13.9 | 58982 | -65.3 B 3.088 MHz | -54.6 L 25 MHz | -31.4 B 3.262 MHz | -31.4 B 3.262 MHz |
| 15.1 | 6554 | -67.2 L 2.228 MHz | -54.0 L 25 MHz | -31.4 B 3.103 MHz | -31.4 B 3.103 MHz |
| 15.4 | 26214 | -65.3 B 4.033 MHz | -62.8 B 4.034 MHz | -31.2 B 3.261 MHz | -31.3 B 3.261 MHz |
| 16.2 | 13107 | -65.5 B 3.832 MHz | -62.6 B 4.036 MHz | -31.2 B 3.56 MHz | -31.2 B 3.56 MHz |
| 16.9 | 58982 | -65.3 B 3.088 MHz | -54.2 L 25 MHz | -31.4 B 3.262 MHz | -31.4 B 3.262 MHz |
| 18.2 | 13107 | -65.8 B 3.832 MHz | -62.7 B 4.036 MHz | -31.2 B 3.56 MHz | -31.2 B 3.56 MHz |
| 19.1 | 6554 | -67.1 L 2.228 MHz | -54.8 L 25 MHz | -31.4 B 3.103 MHz | -31.4 B 3.103 MHz |

The worst per mode and cancellation (kcsim --spur-merge):

    frac_spur_dbc = -30.19
    frac_spur_worst_word = 16.01
    frac_spur_worst_frac = 655
    frac_spur_worst_hz = 2498627
    frac_spur_worst_pump = 1
    frac_spur_is_line = 1
    frac_spur_words = 64
    frac_spur_off_dbc = -17.25
    frac_spur_off_worst_word = 17.125
    frac_spur_off_worst_frac = 8192
    frac_spur_off_worst_hz = 1.5625e+07
    frac_spur_off_worst_pump = 0
    frac_spur_off_is_line = 1
    frac_spur_off_words = 64
    frac_spur_sq_dbc = -37.78
    frac_spur_sq_worst_word = 16.01
    frac_spur_sq_worst_frac = 655
    frac_spur_sq_worst_hz = 2498627
    frac_spur_sq_worst_pump = 1
    frac_spur_sq_is_line = 1
    frac_spur_sq_words = 64
    frac_spur_sq_off_dbc = -31.08
    frac_spur_sq_off_worst_word = 16.66667
    frac_spur_sq_off_worst_frac = 43691
    frac_spur_sq_off_worst_hz = 2017021
    frac_spur_sq_off_worst_pump = 0
    frac_spur_sq_off_is_line = 0
    frac_spur_sq_off_words = 64


## The sign-off's set (the bench spurs)

The issue "A sign-off that fits its time" moved the set out of the model bench, which ran it at every corner (about
715 CPU-s a corner, the cancellation-on half of the table above) and again in each of the comparator fault's three
reruns (which need only cal_error), into a bench of its own, benches/spurs/run.sh (benches/spurs/README.md), with a
set that finds the same worst for less:

- its own fit without what the set does not read: `benches/model/fit.sh DIR CORNER spur`, the model bench's block
  benches less the ring's noise bench and the pump's and DAC's .noise decks (marked `# subset spur`; kcsim serves it
  for --spur-set only). On the full fits below those were 64.9 + 2.8 s (tt), 63.2 + 2.2 s (ss) and 64.3 + 3.5 s (ff)
  of the fit's 314.4, 298.0 and 401.0 CPU-s (the decks' own .cpu files; the rest: the ring's table 70 to 78 s, the
  divider and the PFD's five decks 84 to 88 s, the DAC's code table 26 to 65 s, the comparator 30 to 49 s, the DAC
  against voltage and trim 20 to 47 s);
- every word at 2^19 periods (2^18-period segments), both modes, both pump cases;
- at 2^21 periods (the full set's records) the words `kcsim --spur-select` picks: in each group (mode, pump case)
  those whose short figure lies within 3.5 dB of the group's worst, repeated against the long records' worst until
  none is left; the figure is the worst over the cases with each long record in place of its word's short one.

**Why 3.5 dB.** A word's short figure is never far below its long one: a bound rises by about 6.5 dB from 2^21 to
2^19 periods, and a line moves a little. Let E be the most a short figure lies below its long one. A word that the
selection leaves short lies more than the margin D below the short worst, so its long figure lies more than D - E
below it, and the short worst's own long figure lies at most E below it: a missed word can stand at most 2E - D above
the bench's figure. Measured on the three fits below, over every word, mode and pump case (the short records of the
bench against the full set's), E was 1.38 dB at tt (the segmented quantizer's nominal pump, 17.999), 1.28 dB at ss
(the same case, 12.999) and 1.88 dB at ff (the same case, 13.999): lines at 251.8 kHz only a few dB above the short
records' floor. At the words within 3 dB of each group's worst E was at most 0.03 dB (the MASH's 3-sigma case), 0.28
(the MASH's nominal), 0.27 (the quantizer's 3-sigma) and 1.69 dB (the quantizer's nominal, ff). With D = 3.5 dB a
missed word stands at most 2 x 1.88 - 3.5 = 0.26 dB above the figure; the first margins tried (1, then 1.5, then 2.5
dB, each while these runs came in) gave the same figures on these fits but a weaker bound. At every corner 3.5 dB
takes the 19 near-integer words of each mode (20 of the quantizer's at ss), the review's guess from the committed tt
fit, now picked from each run's own records.

**Runs.** One fit a corner made here for the comparison (`KC_FIT_JOBS=3 bash benches/model/fit.sh
build/spurs-fit/CORNER CORNER full`, the circuits of c09a182, scripts/header.sh; 2026-12-21 19:53-19:55 UTC at tt,
19:55-19:57 at ss, 20:02-20:04 at ff; CPU 314.4 / 298.0 / 401.0 s), and both sets on that same fit:

- the full set: `SPUR_FIT=build/spurs-fit/CORNER/fit.txt KC_SPUR_JOBS=3 make spurs CORNER=CORNER` (scripts/spurs.sh:
  every word at 2^21 periods, cancellation on and off, both modes, both pump cases; kcsim of c8fa41e, whose spur runs
  are those of c09a182), 2026-12-21 20:04-20:12 UTC (tt), 20:13-20:21 (ss), 20:23-20:30 (ff); the set's CPU 1019.2 /
  1054.1 / 1152.5 s (user + system, 3 processes; 426 / 443 / 411 s wall; the bench's rows read its cancellation-on
  cases). Its tables by word: docs/spurs-full.md. (make spurs also redraws docs/plots/spurs.png and spurs_pn.png;
  the committed plots were put back to those of the run of cc3a349 that "Figures" above describes.)
- the sign-off's set: `KC_FIT_DONE=1 KC_SPUR_DIR=build/spurs-cmp/CORNER KC_SPUR_JOBS=3 bash benches/spurs/run.sh
  CORNER` on a copy of the same fit, at commit b22c8fe (the margin of 3.5 dB), 2026-12-21 20:39-20:41 UTC (tt),
  20:41-20:43 (ss), 20:43-20:44 (ff); CPU 262.1 / 253.1 / 239.9 s (user + system, 3 processes, no fit: the short
  records 124.9 / 124.5 / 116.9 s, the long 137.1 / 128.5 / 122.9 s; 95 / 89 / 85 s wall), 19 + 19 words run long
  at tt and ff, 19 + 20 at ss, in one round. That is 21 to 26% of the full set's CPU on the same machine
  (cancellation on and off), and at tt 61% of the model bench's own cancellation-on set of c09a182 by hand, about
  427 CPU-s (below; the review's CI run: about 715 CPU-s a corner).

Every long record's case line was the full set's for the same word, byte for byte (the same cold start, seeds and
record), so where the worst is a long record the two sets agree to the digit.

| corner | mode | pump | full set: the worst (all 64 words at 2^21) | full set: largest bound where a case is a bound | sign-off set: the worst (record) | sign-off set: largest bound where a case is a bound | sign-off minus full, dB | short minus long, the lowest at the words within 3 dB of the worst, dB |
|---|---|---|---|---|---|---|---|---|
| tt | MASH 1-1 | 3sigma | -30.21 dBc, a line at 2.499 MHz, word 16.99 | none | -30.21 dBc, a line at 2.499 MHz, word 16.99 (2^21) | -62.13 dBc | 0.00 | -0.02 |
| tt | MASH 1-1 | nominal | -46.00 dBc, a line at 2.499 MHz, word 16.99 | none | -46.00 dBc, a line at 2.499 MHz, word 16.99 (2^21) | -66.58 dBc | 0.00 | -0.13 |
| tt | segmented quantizer | 3sigma | -37.09 dBc, a line at 2.499 MHz, word 16.01 | -62.64 dBc | -37.09 dBc, a line at 2.499 MHz, word 16.01 (2^21) | -56.38 dBc | 0.00 | -0.27 |
| tt | segmented quantizer | nominal | -50.59 dBc, a line at 2.499 MHz, word 16.01 | -65.78 dBc | -50.59 dBc, a line at 2.499 MHz, word 16.01 (2^21) | -59.26 dBc | 0.00 | -0.63 |
| ss | MASH 1-1 | 3sigma | -30.36 dBc, a line at 2.499 MHz, word 16.99 | none | -30.36 dBc, a line at 2.499 MHz, word 16.99 (2^21) | -62.13 dBc | 0.00 | -0.02 |
| ss | MASH 1-1 | nominal | -46.69 dBc, a line at 251.8 kHz, word 18.001 | -73.93 dBc | -46.69 dBc, a line at 251.8 kHz, word 18.001 (2^21) | -66.96 dBc | 0.00 | -0.13 |
| ss | segmented quantizer | 3sigma | -37.46 dBc, a line at 2.499 MHz, word 16.01 | -62.88 dBc | -37.46 dBc, a line at 2.499 MHz, word 16.01 (2^21) | -56.65 dBc | 0.00 | -0.26 |
| ss | segmented quantizer | nominal | -53.12 dBc, a line at 2.499 MHz, word 16.01 | -66.08 dBc | -53.12 dBc, a line at 2.499 MHz, word 16.01 (2^21) | -59.80 dBc | 0.00 | -1.28 |
| ff | MASH 1-1 | 3sigma | -29.85 dBc, a line at 2.499 MHz, word 15.99 | none | -29.85 dBc, a line at 2.499 MHz, word 15.99 (2^21) | -60.59 dBc | 0.00 | -0.03 |
| ff | MASH 1-1 | nominal | -51.91 dBc, a line at 2.499 MHz, word 16.99 | -73.01 dBc | -51.91 dBc, a line at 2.499 MHz, word 16.99 (2^21) | -65.96 dBc | 0.00 | -0.28 |
| ff | segmented quantizer | 3sigma | -37.71 dBc, a line at 2.499 MHz, word 15.99 | -61.98 dBc | -37.71 dBc, a line at 2.499 MHz, word 15.99 (2^21) | -56.22 dBc | 0.00 | -0.17 |
| ff | segmented quantizer | nominal | -53.58 dBc, a line at 2.499 MHz, word 16.99 | -65.07 dBc | -53.58 dBc, a line at 2.499 MHz, word 16.99 (2^21) | -58.60 dBc | 0.00 | -1.69 |

At every corner, mode and pump case the sign-off set's worst is the full set's, to the digit, and a line: no
figure of either set is a bound, so none rests on the bound (the MASH's bounds at 2^21 lie at -73.0 dBc and below
where a case is a bound; the quantizer's at -66.1 to -62.0 dBc, above -70, which spur-bound-sq in signoff/pending
records; the bench's short records' bounds, -56.2 to -66.6 dBc, decide no figure). The bench fails if a figure it
prints is a bound above -70 dBc (tests/model/test_spurs_bench.sh). The figures are those of CI's model bench before (frac_spur
tt -30.21, ss -30.36, ff -29.85 dBc; frac_spur_sq -37.09, -37.46, -37.71 dBc, signoff/pending), on fits made here.

**The subset.** The bench with its own fit (`KC_SPUR_JOBS=3 bash benches/spurs/run.sh CORNER`, the spur subset in
build/spurs-bench/CORNER, scripts/header.sh and circuits/; 2026-12-21 20:30-20:40 UTC, at commit b22c8fe, the tt
run with the margin of 2.5 dB, which picks the same 19 + 19 words there): every key of the subset fit had the full
fit's value byte for byte at all three corners (nine keys fewer: cp_in_a2_hz, cp_flicker_corner_hz, dac_in_a2_hz,
dac_flicker_corner_hz and the ring's five noise keys), and the bench printed the same figures and companions as on
the full fit. Its CPU (user + system, children included; bench_cpu_parts.txt):

| corner | the fit (spur subset) | short records | long records | the bench | words run long (MASH + quantizer) |
|---|---|---|---|---|---|
| tt | 223.7 s | 135.3 s | 145.4 s | 504.6 s (8.4 CPU-minutes, 189 s wall) | 19 + 19 |
| ss | 205.0 s | 125.1 s | 139.8 s | 470.1 s (7.8 CPU-minutes, 172 s wall) | 19 + 20 |
| ff | 293.5 s | 128.2 s | 139.9 s | 561.8 s (9.4 CPU-minutes, 210 s wall) | 19 + 19 |

against the model bench's set alone, 715 CPU-s a corner (the review), and its fit, shared with the rest of the
model bench (314 to 401 CPU-s here). The set itself (short and long records) is 265 to 281 CPU-s, 37 to 39% of the
715.

**Under the sign-off command** (`KC_SPUR_JOBS=3 KC_FIT_JOBS=3 taskset -c 0-2 signoff sim signoff/kiloclock.toml
spurs --corner tt` at commit c1c97b1, 2026-12-21 20:45-20:48 UTC; 3 processes in place of the bench's 8, this
helper's share of the machine): frac_spur_dbc -30.21 dBc (a line at 2.499 MHz, word 16.99, the 3-sigma pump) and
frac_spur_sq_dbc -37.09 dBc (2.499 MHz, 16.01, 3-sigma), every companion as by hand, 19 + 19 words run long in one
round; the command read frac_spur and frac_spur_sq as missed (as signoff/pending has them) and frac_spur_lin as not
measured (not built: a later issue; no line printed); the bench's CPU 389.7 s (the fit 168.5 s, the short records
105.0, the long 116.1), 144 s wall.

**The model bench without the set** (tt, 3 kcsim and fit slots, the same kcsim and kcmeas binaries, one run after
the other, 2026-12-21 20:52-20:58 UTC): c09a182's benches/model/run.sh by hand 694.6 CPU-s (its fit 229.4, kcsim
464.8, of which the spur set about 427), 235 s wall; this branch's (commit 4c1bc68) 263.9 CPU-s (the fit 225.5,
kcsim 38.2), 91 s wall, every row but the spur set's with the same value, ref_spur_dbc -63.46 dBc among them.
`signoff sim signoff/kiloclock.toml model --corner tt` (KC_MODEL_JOBS=3 KC_FIT_JOBS=3, taskset -c 0-2, commit
4c1bc68, 20:48-20:50 UTC): every row met, no frac_spur row, 254.5 CPU-s (the fit 216.2, kcsim 38.1), 95 s wall.
The review's CI run had the model bench at 1235 CPU-s at tt (its own machine load; not rerun here).

So by hand at tt the spec group's two benches now take 504.6 + 263.9 = 768.5 CPU-s against the model bench's
694.6 before: the spurs bench's own fit (224 s) costs more than its set saves (427 - 281 = 146 s) in the spec group,
+74 s a corner. The planted comparator fault's three reruns of the model bench no longer run the set: about 427 s
less each by hand (in the review's CI run those three reruns took 1308 / 1315 / 1468 CPU-s, each with its set).
Net about -1060 CPU-s a CI run on these figures (3 x 74 - 3 x 427), and the faults group's model benches end sooner (235 -> 91 s wall by hand).

## The low-spur configuration (CTRL bit 7, ls; the issue "A low-spur configuration")

**The mechanism of the fix.** With ls = 1 kc_pfd holds its dn output on for as long as the DAC's en: the pump's dn
current flows while the PFD's dn is set OR while en is high (en from divo's rise for W = 2 VCO periods with the MASH
1-1, 4 with the segmented quantizer; model/README.md "The equations", Pump). A period's charge is then

    q(pe) = I_up (pe + tr) - I_dn max(tr, W)          (pe >= 0)
    q(pe) = I_up tr - I_dn max(tr - pe, W)            (pe < 0: flat for -(W - tr) < pe < 0)

linear in pe with slope I_up wherever the locked loop goes: the loop settles at pe0 = W I_dn / I_up - tr (+ the PFD's
skew t_s), about 440 ps with the MASH and 930 ps with the quantizer at 16.4, and pe = pe0 + Tvco E stays positive at
every edge (E within (-1, 1) and (-2, 2) VCO periods: pe within [Tvco - tr, 3 Tvco - tr] and [2 Tvco - tr, 6 Tvco -
tr]). The pump's up/down kink, which the plain loop crosses at nearly every other edge (above, "The mechanism"), is
never crossed; an up/down mismatch only moves pe0. What remains is the DAC: its code-to-charge error (the measured
INL) and the difference of its sinking and sourcing tables, which is a kink at E = 0 (the DAC's polarity, csel) that
no offset of pe removes. The model's open-loop records take the held dn (model/openloop.h q_pump_charge, the loop's
gain I_up) and, for the 3-sigma pump case, the trim the calibration reaches for that case's up current (with ls the
calibration trims the DAC to I_up, every edge being late: model/openloop.h ls_case_trim; the plain loop's case keeps
the mean current and the trim).

**Figures (model).** The sign-off's set (benches/spurs/run.sh by hand, `KC_FIT_DONE=1 KC_SPUR_JOBS=4` on the
committed fits tests/cases/model/fit_{tt,ss,ff}.txt, KCSIM a build of 07d8cc9, whose logic locks with ls; 64 words,
2^19 periods and 2^21 for the words within 3.5 dB of a group's worst; 5% DAC mismatch, calibration on, run here
2026-12-22). MASH plain and quantizer plain from the same bench with `KC_SPUR_MODES="mash sq lin sq-plain"` on the
build of 00fb2b6 (logic of 1997eb8; the plain modes do not read ls, and the MASH's figures are the same to the digit
in both runs). The worst line of each mode, pump case and corner (dBc, word, line frequency), all lines, none a bound:

| corner | pump | MASH 1-1 plain (frac_spur) | MASH 1-1 in ls (frac_spur_lin) | quantizer plain | quantizer in ls (frac_spur_sq) |
|---|---|---|---|---|---|
| tt | nominal | -45.89, 16.01, 2.499 MHz | -49.40, 16.99, 2.499 MHz | -51.54, 16.002, 499.7 kHz | -53.28, 16.99, 2.499 MHz |
| tt | 3sigma | **-30.19**, 16.01, 2.499 MHz | **-49.31**, 16.99, 2.499 MHz | **-37.78**, 16.01, 2.499 MHz | **-53.04**, 16.99, 2.499 MHz |
| ss | nominal | -44.75, 18.001, 251.8 kHz | **-48.90**, 14.99, 2.499 MHz | -51.11, 18.001, 251.8 kHz | **-53.68**, 15.01, 2.499 MHz |
| ss | 3sigma | **-30.72**, 18.001, 251.8 kHz | -48.92, 14.99, 2.499 MHz | **-37.97**, 18.001, 251.8 kHz | -53.79, 15.0039, 976.6 kHz |
| ff | nominal | -48.07, 14.99, 2.499 MHz | **-58.36**, 15.99, 2.499 MHz | -51.54, 15.01, 2.499 MHz | -60.03, 19.001, 251.8 kHz |
| ff | 3sigma | **-29.55**, 15.99, 2.499 MHz | -58.41, 15.99, 2.499 MHz | **-37.37**, 16.99, 2.499 MHz | **-59.95**, 19.001, 251.8 kHz |

(bold: the figure, the worse of the two pump cases.) So frac_spur_sq (the quantizer in ls, as the register map sets
the mode) is -53.04 / -53.68 / -59.95 dBc: the specification's -50 dBc met at every corner by 3.0 dB or more, the
stretch -60 dBc not (by 7 dB at tt and ss, 0.05 dB at ff). frac_spur_lin (the MASH 1-1 in ls) -49.31 / -48.90 / -58.36
dBc: the stretch -50 dBc missed at tt and ss by 0.7 and 1.1 dB. The plain MASH's frac_spur stays -30.19 / -30.72 /
-29.55 dBc. pe0 over the set (the records' solved mean phase error): MASH in ls 369 .. 622 ps (tt), 350 .. 600 (ss),
352 .. 594 (ff); quantizer in ls 785 .. 1296 (tt), 767 .. 1266 (ss), 738 .. 1222 ps (ff), the low words the largest.
The closed loop's mean phase error agrees within 6 ps (model/README.md "The low-spur configuration": at tt 438.5 ps
(MASH) and 923.9 ps (quantizer) at 16.4 against W I_dn / I_up - tr + t_s = 440.0 and 929.7 ps).
The independent review's numpy model predicted, with an ideal DAC, no line above -62.6 dBc (quantizer) from 1.5 VCO
periods of offset on, and with the DAC's sink/source difference -55.1 (quantizer) and -49.6 dBc (MASH): the model's
figures with the DAC as fitted, -53.0 to -53.7 (quantizer, tt and ss) and -48.9 to -49.3 dBc (MASH), lie within
2 dB of the latter.

**How much the DAC's polarity kink costs (a development run, not a sign-off figure).** The same set with each fit's
sourcing tables made equal to its sinking ones (dac_code_src_fc := dac_code_snk_fc, dac_lsb_src_fc :=
dac_lsb_snk_fc; `KC_SPUR_MODES="sq lin"`, the same build, 2026-12-22), the worst over both pump cases:

| corner | MASH in ls, DAC as fitted / tables equal | quantizer in ls, DAC as fitted / tables equal |
|---|---|---|
| tt | -49.31 / -57.34 (17.5, 62.5 MHz, 3sigma) | -53.04 / -57.03 (16.004, 3.998 MHz, 3sigma) |
| ss | -48.90 / -56.32 (14.125, 15.63 MHz, 3sigma) | -53.68 / -54.67 (16.004, 3.998 MHz, nominal) |
| ff | -58.36 / -58.92 (16.125, 15.63 MHz, nominal) | -59.95 / -56.69 (16.99, 2.499 MHz, nominal) |

The polarity kink costs the MASH in ls 7.4 to 8.0 dB at tt and ss (its worst line then moves off the word's beat to
the pattern's own frequencies, fref/16, fref/4) and the quantizer 1 to 4 dB; at ff the quantizer is 3.3 dB worse with
the tables equal (another calibration, the trim and the INL's lines at 16.99 then the worst: the INL, not the
polarity, sets the quantizer's figure there). What is left is the DAC's INL: a DAC of lower INL, or its sink and
source matched, is the next step for the stretch rows.

**The development route against the real one.** Before the logic of 07d8cc9 (the lock detector's count raced with
ls, docs/failures/ls-lock-count-race.md) the ls modes were run with their cold starts at ls = 0 and the records in ls
(`KC_SPUR_LS_START=plain`, kcsim `--spur-ls-start plain`, the build of 00fb2b6): frac_spur_sq -53.05 / -53.47 /
-57.65 dBc and frac_spur_lin -49.66 / -49.20 / -58.73 dBc at tt / ss / ff, against -53.04 / -53.68 / -59.95 and
-49.31 / -48.90 / -58.36 dBc with the cold starts in ls: within 0.4 dB but for the quantizer at ff (2.3 dB: the cold
start in ls calibrates to another trim, whose line at 15.01 is lower). The route is kept by hand for comparison.

**The bench's CPU.** The sets above by hand at 4 processes on the committed fits (no fit; user + system of kcsim,
children included): the three modes of the bench (mash, sq, lin) 346.8 / 408.6 / 615.1 CPU-s at tt / ss / ff; the
two modes before (mash, sq plain) 280.7 CPU-s at tt (the short and long records of benches/spurs/README.md's run of
b22c8fe, 3 processes, its own fit; not rerun here). The long records grow
most at ff, where the quantizer in ls has its worst lines within 3.5 dB of its bounds at most words (all 64 words run
long there). Under the sign-off command with its own fit: below, "The sign-off's set" has the runs before this
issue; `signoff sim signoff/kiloclock.toml spurs --corner tt` (KC_SPUR_JOBS=4 KC_FIT_JOBS=4, its own fit on the
circuits of 1997eb8, 2026-12-22): 524.7 CPU-s before (a copy of 1997eb8) and 756.4 CPU-s after (this branch), with
frac_spur_sq_dbc -56.28 dBc (16.002, 1.999 MHz, 3sigma) and frac_spur_lin_dbc -49.10 dBc (19.001, 251.8 kHz, nominal)
on that fit, frac_spur_dbc -30.62 dBc in both (benches/spurs/README.md "CPU").

**What the model leaves out here.** The held dn as the circuit will make it: the model ORs the PFD's dn and en
exactly, with en's own edges (divo's rise and the VCO edge Phi + 2 or + 4, plus div_delay) and a rectangular current
at the half's voltage at its start; the OR gate's delay, the dn switch's extra charge injection at en's two edges and
the dn current's settling over a pulse of 0.5 to 1.3 ns are not in it (the circuits helper's transistor loop will
show them). The 3-sigma case's trim in ls is the calibrated trim moved by the ratio of the up currents
(ls_case_trim), not a calibration run with that pump. The open loop's other omissions (above) stand.

**What moves with the offset (logic, comparator, model).** With ls the divider's edge sits 0.2 to 1.9 ns after the
reference's and its held dn and DAC pulses end up to 3.1 ns after it (the quantizer at 3.2 GHz), so whatever sampled
or switched near the reference's fall (2 ns) moves:
- the lock detector's phase window: ref's level at divo's rising edge, [t_ref, t_ref + 2 ns) (kc_divmon), holding the
  quantizer's span with 0.37 ns (4.8 GHz) or more below it and 0.17 ns (3.2 GHz) above it;
- the divider count and the phase sample into the reference domain: captured on ref's rising edge first (kc_capr),
  since the divider's fall raced the falling-edge synchronisers and no 256 good periods came
  (docs/failures/ls-lock-count-race.md; the planted fault logic_ls_capture_edge puts that register back on the fall);
- the comparator's evaluation: on ref's rising edge (kc_cmp's ls, a transmission-gate XOR on the latch's clock), read
  by kc_gaincal at the next fall; and the dump's eq, retimed to ref's rising edge: a dump that began or ended at the
  fall split that period's charge (about 100 fC each way) between the joined and the separate halves, and the model's
  trim wandered by up to 3 steps at 12.8;
- the band search: the pin ls is CTRL's ls and not hold, so the held halves are not pulled about 37 mV below vmid;
- the model's gain ratio g: the run's own (docs/failures/ls-g-truth-at-vc.md): the up pulse, about pe0 long, speeds
  the ring before the divider's edge, so d(pe)/dE is 0.977 to 0.980 Tvco, and the tables' g at vc read 1 to 2.5%
  off what the calibration, rightly, settles to.
After these (kcsim on the committed fits, main at 9c5db10, 2026-12-22): the quantizer in ls locks and calibrates at
12.8, 16.4 and 19.2 at every corner in 4.96 to 7.20 us (cal_error_pct 0.71 to 0.84 %), and the start-up grid at 16.4
(100 cold starts) gives lock_time_us worst 7.20 / 9.38 / 19.17 (quantizer) and 7.20 / 10.40 / 7.20 (MASH in ls) at
tt / ss / ff, cal_error_pct worst 1.19 / 1.12 / 1.51 and 1.15 / 1.29 / 1.18 %. At ff 3 of the quantizer's 100 runs
make one tracking excursion to a trim 2.4% strong near 18 us: the row's 20 us holds with 0.8 us to spare there.

**What it costs (model, the committed fits, 16.4, 5% DAC mismatch, calibration on, main at 9c5db10, 2026-12-22).**

| corner | jitter ps: MASH plain / in ls | quantizer plain / in ls | reference spur dBc: MASH plain / in ls | quantizer plain / in ls |
|---|---|---|---|---|
| tt | 1.377 / 2.049 | 1.784 / 2.942 | -68.2 / -35.2 | -60.5 / -24.1 |
| ss | 1.516 / 2.060 | 1.833 / 2.825 | -71.9 / -38.6 | -64.3 / -27.5 |
| ff | 1.265 / 1.983 | 1.659 / 2.917 | -65.7 / -32.8 | -58.1 / -22.2 |

The jitter grows by the pump's noise: its sources deliver noise while they are switched to the filter, about
pe0 + tr (up) and W (dn) a period against about tr each in the plain loop (jitter_pump_ps 0.72 -> 1.68 (MASH) and
0.78 -> 2.38 ps (quantizer) at tt). The reference spur grows because the up pulse (about pe0, 0.4 to 1.3 ns, the
reference first) and the held dn pulse (W, after the divider's edge) no longer overlap: each period the filter
sees a doublet of about +-I_cp pe0 (about 100 fC with the quantizer), where the plain loop's pulses overlap but for
the part E Tvco. Neither is a row of the specification in this mode (jitter_sq's 16 ps is met with 13 ps to spare;
the reference-spur row, -35 dBc, reads the plain MASH loop, -65.7 to -71.9 dBc); both miss the issue's aims and
stand in signoff/pending (ls-ref-spur, ls-jitter-aim).

**Routes not built (read for this, not run in transistors).** (1) Overlap the held dn with the up pulse: the PFD's
divider input taken from kc_div's retiming shift register k VCO periods after divo (a2 or a3, kc_div's header), the
held dn still from divo's rise for W: the dn pulse then starts k Tvco before the PFD's edge and the doublet shrinks
from about +-I_cp (W - tr) to +-I_cp ((W - k Tvco) - tr), -12 dB with k = 2 for the quantizer (W = 4 Tvco) by the
charge and the spacing together; its cost is the lock detector's phase window, which would have to sample ref at the
PFD's edge (a second divider-domain clock into the logic), since divo then leads ref at the quantizer's lowest E.
(2) A held dn of 2 VCO periods in the quantizer's mode (kc_div's 2-period en beside the DAC's 4-period one): the
model's open-loop set at the three corners gave the same frac_spur_sq (-52.2 / -53.0 / -55.2 dBc at short records,
against -52.2 / -53.2 / -55.1 with W = 4 Tvco; a development run with the record's W set to 2 Tvco, 2026-12-22), and
the doublet would be about half, but the phase error then reaches -tr at E near -2 and the lock window [t_ref, t_ref
+ 2 ns) fails those edges. (3) A bleed current gated by a one-shot of about 1 ns from ref's rise, added in parallel
with the dn leg (an OR into the dn switch would meet the PFD's own dn at the operating point and flatten the slope).
(4) A larger C2 (the ripple's capacitor), at the cost of the loop's third pole.

## What the model leaves out

- Charge injection and clock feedthrough of the pump's and the DAC's switches, and the comparator's kickback on the
  calibration node: not in the block tables the model reads (their charge a pulse is in the measured tables only as
  far as the benches' decks made it), so spurs they would make are not here.
- The open loop's own residual: the loop's response to the residual charge (the ring's timing error it makes moves pe,
  and through the kink folds again) is left out; the ripple of the filter on the pump's and the DAC's currents (taken
  at the lock voltage), and the split filter's two halves (each half's voltage for the pump and the DAC: the likely
  part of the 4 dB above 10 MHz against the closed loop) likewise. The reference domain is frozen during the record:
  no trim or offset update, no re-trim of the comparator.
- The circuit noise is not in the records: the floor is the modulator's and the requantizer's own; the reference's
  and the ring's phase noise would raise it (and the bound with it) in a measurement.
- A finite record: a line below the bound may stand unseen. With 2^21 periods the MASH's bounds (cancellation on) lie
  at -89.5 to -72.3 dBc at tt; the segmented quantizer's at -68.4 to -62.6 dBc (its running sum is white where the MASH's is first-order
  shaped, so its in-band floor, what the cancellation leaves, sits about 9 dB higher). A bound of -70 dBc for the
  segmented quantizer needs 2^23 periods a word, four times the CPU (its logic costs about 2.5 us a period on open loop
  against the MASH's 1.1 us); with 2^22 periods (13.4 CPU-minutes for its half of the set at tt, the logic of
  c9324c3) its bounds were -65.1 to -71.8 dBc and its worst the same line (-37.03 dBc, 16.01, 3sigma, 2.499 MHz).
  At tt its worst cases are lines 25 dB above their bounds, so the figure is a line either way.
- The dither's own period: the requantizer's 17-bit LFSR repeats every 131071 periods, so the requantization error's
  mean part (the dither itself, (u - 127.5)/256 LSB) is a comb of lines 1.907 kHz apart, by hand each about -82 dBc
  (MASH: 1/12 LSB^2 of Tvco/63 over 65535 lines, in band) or -76 dBc (SQ, an LSB twice as long); the search finds
  many of them (the "lines" counts of the cases), none the worst.

## The DAC's unit mismatch

In the low-spur configuration (CTRL bit 7, ls; kcsim --lowspur on, the spur-set modes sq and lin) the pump is held
off its up/down kink, and the lines that are left come from the DAC's code-to-charge error. The committed fits'
code tables (dac_code_src_fc, dac_code_snk_fc) are those of NOMINAL devices: the fit's DAC bench has no mismatch
draws. The units are 40-fin rvt devices in weak inversion (kc_dac's header: 2.4 mV of threshold sigma a unit), where
a millivolt of threshold is several percent of the current, so the random bit weights of a real part may be far
larger than the nominal table's errors. This section measures them (schematic) and what they do to the lines
(model). It redesigns nothing.

**Method.**
1. The bit weights (schematic, DC): benches/dac/bits.sh CORNER (make dac-bits), a sibling of benches/dac/mismatch.sh
   with its deck (10 uA into kc_bias's iref, kc_bias's ibdac into kc_dac, both filter halves held at 0.35 V, csel 1),
   its draws (scripts/mismatch-draws.sh on every transistor of kc_bias, kc_cp and kc_dac: seed s draws what seed s
   of mismatch.sh draws) and its solver fallback; the pump idle, en held high, trim 16. Sixteen operating points a
   seed: codes 0, 1, 2, 4, 8, 16, 32 and 63 sourced, then sunk. Bit i's current is I_i = I(2^i) - I(0) (code 0's
   current, about -0.01 uA at tt, the dumped array's leakage, taken off), and benches/dac/bit_weights.sh gives
   w_i = I_i / (2^i I_lsb), I_lsb = sum_i 2^i I_i / sum_i 4^i (each seed's own least-squares LSB over the six bits,
   so that a common gain error, which the trim takes out, is not in the weights), each sign on its own, and the
   random part's INL, max over codes c of |sum_i d_i(c) 2^i (w_i - w_i,nominal)| in LSB.
2. The lines (model): scripts/dac-perturb-fit.sh FIT WEIGHTS SEED writes a copy of the fit with
   q'(c) = q(c) + L sum_i d_i(c) 2^i (w_i,seed - w_i,nominal) for each table with its own sign's weights (L the
   table's own least-squares LSB over its bits), so the nominal table's own INL and dynamic errors stay and the seed's
   static weight errors are added. benches/dac/bits_spurs.sh (make dac-bits-spurs) runs on that fit, for the
   unperturbed fit and each seed, the spur set of the low-spur configuration: `kcsim --spur-set
   tests/cases/model/spur_words.txt --spur-modes sq,lin --spur-pump nominal,3sigma --spur-3sigma-ps 3.389
   --spur-periods 524288 --spur-segment 262144 --dac-mismatch 0.05 --cal on --seed 1 --time-us 40 --spur-part I/2`
   (2 processes, the short records of the bench spurs, no long records; 3.389 ps from benches/model/spur_shift.sh),
   then `kcsim --spur-merge`; benches/dac/bits_spurs_summary.sh gives each run's worst by mode and pump case and,
   over the seeds, the median, the worst seed and the seeds above -50 dBc (each run's worst over both pumps checked
   against kcsim's merge).
   Tests: tests/dac/test_bits.sh (make dac-bits-test) and tests/dac/test_bits_spurs.sh (make dac-bits-spurs-test),
   both in make test.

**Runs.** All run here on 2026-12-22 on the circuits and model of 23f7c2d (branch dacmm27), with the scripts as
committed in 3f5638c (bit_weights.sh's INL lines added in d18771f, which rewrote each weights.txt from the same
currents.txt with the same w lines): `bash benches/dac/bits.sh tt|ss|ff` (seeds 1..20, KC_JOBS=2; 06:40-06:43 UTC at
tt, 06:43-06:45 at ss, 06:45-06:47 at ff; 239 / 178 / 295 s user; at ss seed 1's operating point failed under KLU and
ran with the sparse solver and noopiter, the bench's fallback), then `bash benches/dac/bits_spurs.sh tt
build/dac-bits/tt/weights.txt` on tests/cases/model/fit_tt.txt (21 runs, 06:47-07:10 UTC, 2708 CPU-s, about 129
CPU-s a run with both modes, 1374 s wall).

**The weights (schematic).** The nominal deck's weights, in % from 1, and the sample sigma of w_i over the 20 seeds,
in %; the sigma of the seeds' LSB; the random part's INL, median / largest over the seeds (LSB):

| corner | sign | nominal w0..w5 - 1 (%) | sigma of w0 .. w5 over 20 seeds (%) | LSB sigma (%) | random INL median / max (LSB) |
|---|---|---|---|---|---|
| tt | src | -0.35 -0.16 -0.06 -0.02 0.00 0.00 | 9.21 5.20 4.57 2.76 1.72 0.44 | 3.43 | 0.53 / 1.02 (seed 5) |
| tt | snk | +0.19 +0.09 +0.04 +0.02 +0.01 0.00 | 10.05 5.41 3.89 4.21 2.11 0.65 | 2.83 | 0.68 / 1.20 (seed 15) |
| ss | src | -0.31 -0.13 -0.05 -0.01 +0.01 0.00 | 6.75 3.83 3.37 2.04 1.26 0.33 | 2.56 | 0.39 / 0.75 (seed 5) |
| ss | snk | +0.19 +0.09 +0.05 +0.02 +0.01 0.00 | 7.44 4.02 2.88 3.08 1.56 0.48 | 2.13 | 0.49 / 0.88 (seed 15) |
| ff | src | -0.37 -0.17 -0.07 -0.02 0.00 0.00 | 11.97 6.72 5.90 3.56 2.23 0.58 | 4.43 | 0.68 / 1.33 (seed 5) |
| ff | snk | +0.19 +0.09 +0.04 +0.02 0.00 0.00 | 13.00 6.96 5.02 5.47 2.72 0.84 | 3.65 | 0.89 / 1.56 (seed 15) |

The nominal static weights are within 0.4% (the fit's tables, transient charges on the fit's own circuits, have bits
0..2 about 1.1 / 0.8 / 0.6% low at tt: that part stays in the perturbed tables). The random ones are about 8 times the
fit's nominal errors (bit 0: a sigma of 9.2% against 1.1%) and 25 times the static nominal ones:
sigma_i sqrt(2^i) for bits 0..3 is 7.4 to 11.9% at tt, the unit's own sigma (bits 4 and 5 carry most of the
least-squares LSB, so their weights' sigma is compressed); it follows kT/q as weak inversion has it: 0.73 of tt's at
ss (125 C) and 1.3 times at ff (-40 C). Code 63 stays within 0.04% of the sum of its bits alone at every corner, so
the weights are additive. The seeds' source-to-sink LSB ratio against the nominal deck's (I_lsb of the w lines, by a scratch awk over
weights.txt) has a sigma of 3.27 / 2.42 /
4.21% at tt / ss / ff (tt: 0.927 .. 1.056, seeds 20 and 15); the one trim of both arrays does not take it out. The
random INL, a median of 0.5 to 0.7 LSB at tt and up to 1.2 LSB, compares with the DAC bench's INL of the nominal
devices, 0.21 LSB at tt (kc_dac's header).

**The lines (model, tt).** The worst over the 64 words (short records) of each run, in dBc, and its word; every
figure is a line, the seeds' worst 10.6 to 27.6 dB (sq) and 20.4 to 32.6 dB (lin) above their cases' bounds:

| seed | random INL src / snk (LSB) | src/snk LSB ratio vs nominal | sq, 3-sigma pump | sq, nominal pump | lin, 3-sigma pump | lin, nominal pump |
|---|---|---|---|---|---|---|
| nominal tables | - | 1 | -52.23 (16.99) | -52.43 (16.99) | -49.23 (16.99) | -49.32 (16.99) |
| 1 | 0.32 / 1.04 | 0.996 | -35.56 (16.99) | -35.66 (16.99) | -36.80 (15.01) | -36.89 (15.01) |
| 2 | 0.53 / 0.71 | 1.033 | -34.56 (15.0039) | -34.63 (15.0039) | -39.85 (16.998) | -39.95 (16.998) |
| 3 | 0.52 / 0.35 | 1.000 | -38.78 (16.99) | -38.89 (16.99) | -44.03 (16.99) | -44.12 (16.99) |
| 4 | 0.31 / 0.81 | 0.970 | -35.24 (15.99) | -35.30 (15.99) | -40.03 (16.004) | -40.12 (16.004) |
| 5 | 1.02 / 0.70 | 1.008 | -31.56 (15.99) | -31.64 (16.01) | -35.12 (15.01) | -35.20 (15.01) |
| 6 | 0.29 / 0.78 | 1.008 | -36.38 (16.004) | -36.50 (16.004) | -41.37 (16.002) | -41.46 (16.002) |
| 7 | 0.94 / 0.84 | 1.022 | -37.70 (16.004) | -37.81 (16.004) | -34.38 (15.01) | -34.45 (15.01) |
| 8 | 0.31 / 0.19 | 0.983 | -49.24 (16.004) | -49.20 (16.004) | -45.07 (16.99) | -45.16 (16.99) |
| 9 | 0.48 / 0.52 | 0.944 | -40.06 (15.99) | -40.19 (15.99) | -46.60 (15.0039) | -46.67 (15.0039) |
| 10 | 0.66 / 0.48 | 0.950 | -33.90 (14.99) | -34.01 (14.99) | -40.17 (16.99) | -40.26 (16.99) |
| 11 | 0.58 / 0.58 | 0.978 | -36.29 (15.99) | -36.39 (15.99) | -43.95 (16.004) | -44.05 (16.004) |
| 12 | 0.32 / 1.01 | 0.998 | -39.93 (15.01) | -40.01 (15.01) | -36.81 (15.99) | -36.90 (15.99) |
| 13 | 0.18 / 0.66 | 0.950 | -37.44 (16.004) | -37.56 (16.004) | -40.88 (16.99) | -40.97 (16.99) |
| 14 | 0.66 / 0.93 | 1.033 | -36.24 (15.99) | -36.31 (15.01) | -35.83 (15.01) | -35.92 (15.01) |
| 15 | 0.20 / 1.20 | 1.056 | -32.09 (15.0039) | -32.17 (15.0039) | -37.13 (15.01) | -37.21 (15.01) |
| 16 | 0.42 / 0.47 | 0.999 | -40.62 (16.99) | -40.75 (16.99) | -44.63 (16.99) | -44.72 (16.99) |
| 17 | 0.58 / 0.40 | 0.999 | -32.90 (15.0039) | -32.98 (15.0039) | -39.29 (16.998) | -39.38 (16.998) |
| 18 | 0.77 / 0.60 | 0.973 | -31.64 (15.01) | -31.74 (15.01) | -36.85 (15.0039) | -36.96 (15.0039) |
| 19 | 0.58 / 0.47 | 0.984 | -35.01 (16.99) | -35.11 (16.99) | -41.63 (15.0039) | -41.70 (15.0039) |
| 20 | 0.95 / 0.89 | 0.927 | -42.37 (15.0039) | -42.47 (15.0039) | -35.73 (15.01) | -35.81 (15.01) |

(15.0039 is 15.00390625.) Over the 20 seeds (the sign gain ratio in the third column is not in these fits: the
weights alone, as the method says):

| mode | pump | nominal tables | median | worst seed | best seed | seeds above -50 dBc |
|---|---|---|---|---|---|---|
| sq | 3sigma (the row's case) | -52.23 | -36.26 | -31.56 (seed 5, 15.99, 2.499 MHz) | -49.24 (seed 8) | 20 of 20 |
| sq | nominal | -52.43 | -36.35 | -31.64 (seed 5, 16.01) | -49.20 (seed 8) | 20 of 20 |
| lin | 3sigma | -49.23 | -39.94 | -34.38 (seed 7, 15.01, 2.499 MHz) | -46.60 (seed 9) | 20 of 20 |
| lin | nominal | -49.32 | -40.03 | -34.45 (seed 7, 15.01) | -46.67 (seed 9) | 20 of 20 |

Every seed's worst is a line at 1.95 to 3.0 MHz, inside the loop's bandwidth: the beat of words 0.01 from an integer
(2.499 MHz) or a harmonic of a slower one (15.0039: the 2nd and 3rd of 976.6 kHz; 16.004: the 2nd and 3rd of 999.5
kHz; 16.002 and 16.998: the 4th of 499.7 kHz), above the nominal tables' figure (sq 3.0 to 20.7 dB, lin 2.6 to 14.9 dB), and the pump case moves it by at most 0.13 dB: in the low-spur configuration the DAC's random
weights set the lines, not the pump.

**Which errors lead (model, tt; a check on two seeds).** The same set on fits with only one sign's weights of the
seed (the other sign's nominal) and with both seeds' deviations halved, made by a scratch awk over weights.txt into
pseudo-seeds (1000 + s: the source's, 2000 + s: the sink's, 3000 + s: half; build/ only, not kept), `KC_BITS_DIR=...
bash benches/dac/bits_spurs.sh tt WEIGHTS 1005 2005 3005 1006 2006 3006`, 07:10-07:17 UTC, 879 CPU-s (the
unperturbed run again -52.23 / -49.23, the same to the digit):

| seed | both signs (above) sq / lin | source's weights only | sink's weights only | both, halved |
|---|---|---|---|---|
| 5 | -31.56 / -35.12 | -38.71 / -38.69 | -32.02 / -37.76 | -37.14 / -41.13 |
| 6 | -36.38 / -41.37 | -42.70 / -48.68 | -37.98 / -40.30 | -41.73 / -46.86 |

Halving the deviations takes 5.4 to 6.0 dB off the worst line: the lines scale about as the weight errors do (6 dB
for a factor of 2; a little less where the nominal table's own error, which stays, adds to them). In both seeds the
sink array's errors set most of the line, though seed 5's largest INL is the source's (1.02 against 0.70 LSB): the
INL's worst code is no measure of the line, which depends on the codes the record visits.

**At ss and ff (model, seeds 1..5 only).** The same set on the committed ss and ff fits with those corners' weights
(`KC_BITS_DIR=build/dac-bits-spurs/CORNER bash benches/dac/bits_spurs.sh CORNER build/dac-bits/CORNER/weights.txt 1 2
3 4 5`, the 3-sigma shifts 5.123 / -2.971 ps; ff 07:39-07:45 UTC, 768 CPU-s; ss 07:45-07:52, 744 CPU-s; the weights alone, no
sign gain), the worst line with the 3-sigma pump, sq / lin (dBc):

| corner | nominal tables | seed 1 | seed 2 | seed 3 | seed 4 | seed 5 |
|---|---|---|---|---|---|---|
| tt (above) | -52.23 / -49.23 | -35.56 / -36.80 | -34.56 / -39.85 | -38.78 / -44.03 | -35.24 / -40.03 | -31.56 / -35.12 |
| ss | -53.19 / -49.27 | -38.08 / -39.61 | -37.43 / -42.87 | -41.34 / -45.54 | -38.40 / -43.25 | -34.64 / -38.41 |
| ff | -56.04 / -58.23 | -33.65 / -34.33 | -31.69 / -37.03 | -36.84 / -42.57 | -31.80 / -37.24 | -28.80 / -32.12 |

(ff's nominal-tables sq figure over both pumps is -55.14, its nominal pump's.) Seed for seed the lines follow the
weights' sigma: 1.5 to 3.3 dB below tt's at ss (the sigma 0.73 times tt's: -2.7 dB) and 1.5 to 3.4 dB above at ff
(1.3 times: +2.3 dB), so ff, the best corner on the nominal tables, is the worst with the random weights; every one of
these 10 seed cases is above -50 dBc too. Only five seeds a corner: no median or worst over 20 is claimed there.

**What the figures mean.** The row frac_spur_sq (at most -50 dBc; the stretch -60) names the 3-sigma pump and the
quantizer as the register map sets it, that is in the low-spur configuration; the bench spurs takes the DAC from the
fit, at its nominal devices. On the committed tt fit that gives -52.23 dBc here (short records), 2.2 dB inside the
row and 7.8 dB outside the stretch. But no seed of the 20 meets the row with its own bit weights (best -49.24, median
-36.26, worst -31.56 dBc), and in this configuration the pump case no longer matters (0.13 dB): the row's figure
takes the pump at the worst of 20 seeds and the DAC at none, so it understates what a part shows by 3 to 21 dB. The
same holds for the stretch row frac_spur_lin (-50 dBc): -49.23 dBc on the nominal tables (missed by 0.8 dB), -46.60
to -34.38 dBc over the seeds. A figure that takes the DAC as the row takes the pump would be the set on a fit with
a DAC seed's weights (its worst of 20 here: -31.56 dBc for sq, -34.38 for lin), which the bench does not make; the
rows' figures and the bench are left as they are here (the lead's decision, signoff/pending). Since the lines scale
with the weight errors, the worst of 20 seeds needs them 8.3 times smaller for -50 dBc (18.4 dB) and 26 times for
-60 dBc, the median seed 4.9 and 15 times; and the nominal tables' own -52.2 dBc stays beside them, so for the row
the random part's line has to stand near -54 dBc (adding in power) to -63 dBc (in phase), about 13 to 36 times
below the worst seed's. These are model estimates from short records (2^19 periods), over 20 seeds at tt only. The
fit's nominal tables are of its own circuits (tests/cases/model/fit_tt.txt: benches/model/fit.sh at 442f42c, 2026-12-19, before kc_dac's
20 nm redraw), the weights of this branch's kc_dac (20 nm units of the same gate area, so the same 2.4 mV a unit):
the perturbation adds today's random part to that fit's nominal part. The source-to-sink gain ratio of each seed is
not in the figures above (the next paragraph has it).

**With each seed's source-to-sink gain as well (model, tt).** The one trim scales both arrays, so a seed's
source-to-sink LSB ratio (sigma 3.27% at tt, above) stays in the part: a gain step at E = 0, a kink of the DAC's
own. `KC_BITS_SIGN_GAIN=1 KC_BITS_DIR=build/dac-bits-spurs/tt-signgain bash benches/dac/bits_spurs.sh tt
build/dac-bits/tt/weights.txt` (scripts/dac-perturb-fit.sh --sign-gain: each table also scaled by its sign's LSB
against the nominal deck's over the geometric mean of the two, so the common gain stays; 07:17-07:39 UTC, 2591
CPU-s, 1298 s wall; the same seeds and set):

| mode, 3-sigma pump | nominal tables | median | worst seed | best seed | above -50 dBc |
|---|---|---|---|---|---|
| sq, weights alone (above) | -52.23 | -36.26 | -31.56 (seed 5) | -49.24 (seed 8) | 20 of 20 |
| sq, weights and sign gain | -52.23 | -36.35 | -31.47 (seed 5) | -46.66 (seed 8) | 20 of 20 |
| lin, weights alone (above) | -49.23 | -39.94 | -34.38 (seed 7) | -46.60 (seed 9) | 20 of 20 |
| lin, weights and sign gain | -49.23 | -36.63 | -29.85 (seed 20) | -44.35 (seed 16) | 20 of 20 |

By seed (sq / lin, dBc; the worst's word where named): 1 -35.38 / -36.34; 2 -34.64 / -39.87; 3 -38.81 / -44.12; 4 -36.02 /
-37.51; 5 -31.47 / -35.23; 6 -36.38 / -40.99; 7 -37.69 / -33.92; 8 -46.66 / -38.72; 9 -38.32 / -31.82 (15.99);
10 -32.68 / -31.59 (16.99); 11 -37.62 / -43.56; 12 -39.92 / -36.77; 13 -37.03 / -32.93; 14 -36.31 / -34.27;
15 -32.51 / -34.05; 16 -40.61 / -44.35; 17 -32.90 / -39.29; 18 -31.62 / -36.48; 19 -34.45 / -39.48; 20 -37.47 /
-29.85 (15.99); every one a line. The sign gain moves the quantizer's median by 0.1 dB but the MASH's (lin) by 3.3
dB, and most where the ratio is far from 1 (seeds 9, 10, 20: 0.944, 0.950, 0.927; lin -46.60 -> -31.82, -40.17 ->
-31.59, -35.73 -> -29.85); why the MASH's lines are the more sensitive to a gain step at E = 0 was not studied
here. So besides the bit weights a DAC that keeps its lines out needs the source and sink arrays matched, or trimmed
each on its own (a second trim and a calibration of the sign's gain, which the split-filter loop does not give
now), for lin in particular.

**Routes (not built).** The issue asks that the unit mismatch be kept out of the lines, by thermometer cells with
dynamic element matching or by an INL shown small enough. Each route, with what it costs in this DAC:
- Thermometer MSB cells with data-weighted averaging (DWA). The upper bits as unary cells (bits 3..5: 7 cells of 8
  units; or bits 2..5: 15 cells of 4) used in rotation, so that the cells' mismatch becomes first-order shaped
  (in band it falls as |1 - z^-1| = 2 sin(pi f / 250 MHz): 0.063, -24 dB, at 2.5 MHz); the binary LSBs keep their
  static errors (at tt bits 0..2 are 0.09 / 0.10 / 0.18 LSB of sigma, about 0.23 LSB at code 7; bits 0 and 1 alone
  0.14 LSB at code 3, against the 0.5 to 0.7 LSB median of the whole DAC now), so by hand (not run) 3 MSB cells buy
  about 7 to 9 dB and 4 about 12 dB, not the 18 dB the worst seed needs: the LSB cells would have to be larger too.
  Costs: per array 7 or 15 switch pairs with their drivers in place of 3 or 4 binary ones (more switched-node and
  gate capacitance on the dump node, whose residual sets the nominal INL now: kc_dac's header), a thermometer
  decoder and a DWA pointer (an accumulator modulo the cell count and a rotator) per sign in kc_logic, settled
  between pulses; and first-order DWA has tones of its own at some input levels, so the spur set must be run on
  it: the mode's whole point is no lines. It does not touch the source-to-sink gain.
- Larger units. The sigma falls as 1/sqrt(fins): the worst seed's 8.3 times needs about 69 times the fins (40 to
  about 2800 a unit; 2 x 63 units: about 350k fins against 5040), the median seed's 4.9 times 24 times (960 a unit).
  In weak inversion the saturation voltage does not grow with width, so the headroom stays, but each unit's
  switched node and the dump node's load grow with it, and with them the dynamic INL that sets the nominal tables'
  -52.2 dBc (kc_dac's header: the INL is the switched nodes' charge against the dump node's residual); Cdmp and the
  follower would have to follow. A longer channel (a series stack of 20 nm gates, each its own draw) is the same
  area arithmetic.
- Degenerated units. A source resistor a unit with gm R = 3 divides the threshold's share by about 4 (12 dB), as
  kc_dac's trim mirror does (1.38 Mohm / nfin); in weak inversion gm = I / (n kT/q), so gm R = 3 costs I R = 3 n kT/q,
  about 100 mV at 25 C and 130 mV at 125 C, against the pmos budget at ss of 0.245 V with 8.4 mV left (kc_dac's
  header): it does not fit unless the window's top or the DAC's supply moves, and it buys 12 of the 18 dB. The
  resistors in these decks are ideal (value x rspread; no resistor model or mismatch on this kit), so the gain
  could not be measured here: a degenerated unit's own mismatch would then be its resistor's, not in the decks.
None of them touches the source-to-sink gain; none is built or run; each needs the bit weights (benches/dac/bits.sh) and the spur set with the weights
(benches/dac/bits_spurs.sh) again on its own netlist and fit.
