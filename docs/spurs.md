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
segments; not kept) at 16.002 and 16.01, the largest line in dBc:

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

FIGURES_HERE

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
- A finite record: a line below the bound may stand unseen. With 2^21 periods the MASH's bounds lie at or below -72.3
  dBc at tt; the segmented quantizer's at -59 to -66 dBc (its running sum is white where the MASH's is first-order
  shaped, so its in-band floor, what the cancellation leaves, sits about 9 dB higher). A bound of -70 dBc for the
  segmented quantizer needs 2^23 periods a word, four times the CPU (its logic costs about 2.5 us a period on open loop
  against the MASH's 1.1 us); with 2^22 periods (13.4 CPU-minutes for its half of the set at tt) its bounds were
  -65.1 to -71.8 dBc and its worst the same line. At tt every one of its cases has a line well above the bound, so the
  figure is a line either way.
- The dither's own period: the requantizer's 17-bit LFSR repeats every 131071 periods, so the requantization error's
  mean part (the dither itself, (u - 127.5)/256 LSB) is a comb of lines 1.907 kHz apart, each about -82 dBc (MASH) or
  -76 dBc (SQ) in band; the search finds many of them (the "lines" counts of the cases), none the worst.
